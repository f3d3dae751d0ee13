mixer conversion gain, whole circuit, LO running
.include benches/include/macro.sp
.param rfpeak=1m
vlop los_p 0 sin(0.8 0.25 2.44g)
vlon los_n 0 sin(0.8 -0.25 2.44g)
iref vdd iref {iref}
vpd pds 0 0
vfast fasts 0 0
xdut vdd 0 rfp rfn lop lon ifp ifn vcm iref pd fast mulnullmixer
* One IF period from 30 ns: the gain read over 50-150, 100-200 and 200-400 ns of a 400 ns run
* at slow_cold agreed within 0.01 dB, and the 200 ns records of 7ad4fa0 cut at 130 ns read within
* 0.007 dB of their whole length at the four corners (0.017 dB at 120 ns), so the run ends at 130 ns.
* Steps of at most 30 ps with the trapezoidal rule: on 7ad4fa0, 130 ns runs read 25.412 dB at typ
* and 22.863 dB at fast_hot_low with 20 ps, against 25.407 and 22.856 dB with 10 ps and gear in
* about 230 s. Runs of the CI sign-off folders of 6f21870 (six at once on the 8 cores) read
* 25.358 and 22.808 dB with 30 ps in 83 and 86 s, against 105 and 113 s with 20 ps, and 25.273
* and 22.732 dB with 40 ps: 30 ps reads 0.055 dB low against a row 4.8 dB below the worst corner,
* and it saves a fifth of the three runs of this deck at each corner (this bench, the core's
* sign-off and the model bench).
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
