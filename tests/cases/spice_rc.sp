* Runner test deck, an RC stage
Vin in 0 PWL(0 0 1n 0 1.001n {vdd})
R1 in out 1k
C1 out 0 1p
.tran 1p 5n 0 5p
.meas tran t_half trig v(in) val={vdd/2} rise=1 targ v(out) val={vdd/2} rise=1
.meas tran rc_delay_ps param='t_half*1e12'
.meas tran supply_v param='vdd'
.meas tran never trig v(in) val={vdd/2} rise=1 targ v(out) val={2*vdd} rise=1
.end
