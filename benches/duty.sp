duty cycle, whole circuit from power-down release
.include benches/include/macro.sp
.param rfpeak=1m
vlop los_p 0 sin(0.8 0.25 2.44g)
vlon los_n 0 sin(0.8 -0.25 2.44g)
iref vdd iref pulse(0 {iref} 20n 200p 200p 10 20)
vpd pds 0 pulse({vdd} 0 20n 200p 200p 10 20)
vfast fasts 0 0
xdut vdd 0 rfp rfn lop lon ifp ifn vcm iref pd fast mulnullmixer
* One IF period from 0.7 us: over 0.3-0.4, 0.7-0.8 and 0.7-1.2 us a 1.2 us run at typical read
* 25.204, 25.206 and 25.206 dB, so the run ends at 0.8 us.
.option method=gear
.control
save v(rfp) v(rfn) v(ifp) v(ifn)
tran 10p 800n 0 10p
let vin = v(rfp) - v(rfn)
let vout = v(ifp) - v(ifn)
wrdata duty.txt vin vout
.endc
.end
