* Runner test deck with a figure that is not a number
Vin in 0 {vdd}
R1 in 0 1k
.tran 1p 10p
.meas tran supply_v param='vdd'
.control
run
echo "foo = abc"
quit
.endc
.end
