* Runner test deck that ngspice refuses
Vin in 0 {vdd}
X1 in 0 nosuchcell
.tran 1p 10p
.end
