duty cycle, whole circuit from power-down release
.include benches/include/macro.sp
.param rfpeak=1m
vlop los_p 0 sin(0.8 0.25 2.44g)
vlon los_n 0 sin(0.8 -0.25 2.44g)
iref vdd iref pulse(0 {iref} 20n 200p 200p 10 20)
vpd pds 0 pulse({vdd} 0 20n 200p 200p 10 20)
vfast fasts 0 0
xdut vdd 0 rfp rfn lop lon ifp ifn vcm iref pd fast mulnullmixer
.option method=gear
.control
save v(rfp) v(rfn) v(ifp) v(ifn)
tran 10p 1.2u 0 10p
let vin = v(rfp) - v(rfn)
let vout = v(ifp) - v(ifn)
wrdata duty.txt vin vout
.endc
.end
