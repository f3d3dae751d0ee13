mixer conversion gain, whole circuit, LO running
.include benches/include/macro.sp
.param rfpeak=1m
vlop los_p 0 sin(0.8 0.25 2.44g)
vlon los_n 0 sin(0.8 -0.25 2.44g)
iref vdd iref {iref}
vpd pds 0 0
vfast fasts 0 0
xdut vdd 0 rfp rfn lop lon ifp ifn vcm iref pd fast mulnullmixer
* read the gain and the Gm drains' least voltage over one IF period from 30 ns
* Steps of at most 30 ps with the trapezoidal rule read the gain a few hundredths of a dB low against
* 10 ps with gear, at a third of the cost.
.option method=trap
.control
save v(rfp) v(rfn) v(ifp) v(ifn) v(xdut.tailp) v(xdut.tailn)
tran 10p 130n 0 30p
meas tran tailp_min_v min v(xdut.tailp) from=30n to=130n
meas tran tailn_min_v min v(xdut.tailn) from=30n to=130n
meas tran tailp_mean_v avg v(xdut.tailp) from=30n to=130n
let vin = v(rfp) - v(rfn)
let vout = v(ifp) - v(ifn)
wrdata mixer.txt vin vout
.endc
.end
