cmfb_loop common-mode loop gain, broken at the centre-tap sense
.include benches/include/macro.sp
.param rfpeak=0
vlop los_p 0 dc 1.05
vlon los_n 0 dc 0.55
iref vdd iref {iref}
vpd pds 0 0
vfast fasts 0 0
vbreak cmsense ctap dc 0 ac 1
xdut vdd 0 rfp rfn lop lon ifp ifn vcm iref pd fast ctap cmsense rep rep fp fn fp fn tailp tailn mulnullmixer_open
.control
ac dec 20 1k 10g
let loop = -v(ctap) / v(cmsense)
wrdata cmfb.txt loop
.endc
.end
