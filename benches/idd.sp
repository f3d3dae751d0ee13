idd supply current, LO running
.include benches/include/macro.sp
.param rfpeak=0
vlop los_p 0 sin(0.8 0.25 2.44g)
vlon los_n 0 sin(0.8 -0.25 2.44g)
iref vdd iref {iref}
vpd pds 0 0
vfast fasts 0 0
xdut vdd 0 rfp rfn lop lon ifp ifn vcm iref pd fast mulnullmixer
* Mean over 50-150 ns: 4.3354 mA at typical against 4.3353 mA over 50-250 ns.
* Steps of at most 40 ps with the trapezoidal rule: at typ on 7ad4fa0 this read 4.4361 mA against
* 4.4378 mA with 10 ps and gear, in about half the time.
.option method=trap klu
.control
save i(vsup)
tran 10p 150n 0 40p
let isup = i(vsup)
wrdata idd.txt isup
.endc
.end
