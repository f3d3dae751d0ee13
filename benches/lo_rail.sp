lo_rail quad gate level servo loop gain, broken at the amplifier input
.include benches/include/macro.sp
.param rfpeak=0
vlop los_p 0 dc 1.05
vlon los_n 0 dc 0.55
iref vdd iref {iref}
vpd pds 0 0
vfast fasts 0 0
vbreak repsense rep dc 0 ac 1
xdut vdd 0 rfp rfn lop lon ifp ifn vcm iref pd fast cm cm rep repsense fp fn fp fn tailp tailn mulnullmixer_open
.control
ac dec 20 1k 10g
let loop = -v(rep) / v(repsense)
wrdata rail.txt loop
.endc
.end
