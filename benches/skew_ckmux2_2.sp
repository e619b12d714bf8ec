* Skew bench for weft_ckmux2_2

* Input edges of 100 ps from 20 to 80 %
.param ramp=166.667p

* Supplies and load
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Cload X 0 20f

* S low selects A0 for its two edges, then S high selects A1
Vs S 0 PWL(0 0 4n 0 {4n+ramp} {vdd})
Va0 A0 0 PWL(0 0 1n 0 {1n+ramp} {vdd} 2.5n {vdd} {2.5n+ramp} 0)
Va1 A1 0 PWL(0 0 5.5n 0 {5.5n+ramp} {vdd} 7n {vdd} {7n+ramp} 0)

Xdut X A0 A1 S VDD VSS weft_ckmux2_2

.tran 1p 8.5n 0 5p

* Delays at 50 %, named by the edge of X
.meas tran t_a0_rise trig v(A0) val={vdd/2} td=0.5n rise=1 targ v(X) val={vdd/2} td=0.5n rise=1
.meas tran t_a0_fall trig v(A0) val={vdd/2} td=2n fall=1 targ v(X) val={vdd/2} td=2n fall=1
.meas tran t_a1_rise trig v(A1) val={vdd/2} td=5n rise=1 targ v(X) val={vdd/2} td=5n rise=1
.meas tran t_a1_fall trig v(A1) val={vdd/2} td=6.5n fall=1 targ v(X) val={vdd/2} td=6.5n fall=1

.meas tran tpd_a0_rise_ps param='t_a0_rise*1e12'
.meas tran tpd_a0_fall_ps param='t_a0_fall*1e12'
.meas tran tpd_a1_rise_ps param='t_a1_rise*1e12'
.meas tran tpd_a1_fall_ps param='t_a1_fall*1e12'

* Gaps are absolute, so a negative value can never pass as small
.meas tran gap_a0_ps param='abs(t_a0_rise-t_a0_fall)*1e12'
.meas tran gap_a1_ps param='abs(t_a1_rise-t_a1_fall)*1e12'
.meas tran gap_a0_pct param='200*abs(t_a0_rise-t_a0_fall)/(t_a0_rise+t_a0_fall)'
.meas tran gap_a1_pct param='200*abs(t_a1_rise-t_a1_fall)/(t_a1_rise+t_a1_fall)'

* Pin capacitance from the charge drawn on the rising edge
.meas tran q_a0 integ i(Va0) from=0.5n to=2n
.meas tran q_a1 integ i(Va1) from=5n to=6.5n
.meas tran cap_a0_ff param='-q_a0/vdd*1e15'
.meas tran cap_a1_ff param='-q_a1/vdd*1e15'

.end
