mixer conversion gain, whole circuit, LO running
.include benches/include/macro.sp
.param rfpeak=1m
vlop los_p 0 sin(0.8 0.25 2.44g)
vlon los_n 0 sin(0.8 -0.25 2.44g)
iref vdd iref {iref}
vpd pds 0 0
vfast fasts 0 0
xdut vdd 0 rfp rfn lop lon ifp ifn vcm iref pd fast mulnullmixer
* One IF period from 100 ns: the gain read over 50-150, 100-200 and 200-400 ns of a 400 ns run
* at slow_cold agreed within 0.01 dB, so the run ends at 200 ns.
.option method=gear
.control
save v(rfp) v(rfn) v(ifp) v(ifn) v(xdut.tailp) v(xdut.tailn)
tran 10p 200n 0 10p
meas tran tailp_min_v min v(xdut.tailp) from=100n to=200n
meas tran tailn_min_v min v(xdut.tailn) from=100n to=200n
meas tran tailp_mean_v avg v(xdut.tailp) from=100n to=200n
let vin = v(rfp) - v(rfn)
let vout = v(ifp) - v(ifn)
wrdata mixer.txt vin vout
.endc
.end
