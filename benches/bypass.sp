bypass differential step on the filter nodes when fast falls, LO held
.include benches/include/macro.sp
.param rfpeak=0
vlop los_p 0 dc 1.05
vlon los_n 0 dc 0.55
iref vdd iref {iref}
vpd pds 0 0
vfast fasts 0 pulse({vdd} 0 50n 200p 200p 10 20)
xdut vdd 0 rfp rfn lop lon ifp ifn vcm iref pd fast mulnullmixer
.option method=gear
.control
save v(xdut.fp) v(xdut.fn)
tran 10p 100n 0 20p
let filter = v(xdut.fp) - v(xdut.fn)
wrdata bypass.txt filter
.endc
.end
