bypass differential step on the filter nodes when fast falls, LO held
.include benches/include/macro.sp
.param rfpeak=0
vlop los_p 0 dc 1.05
vlon los_n 0 dc 0.55
iref vdd iref {iref}
vpd pds 0 0

* raise fast at the start and drop it at 50 ns
* The operating point is taken with fast low, because with the bypass on the offset loop stays
* closed through gmin stepping, which then fails. The rising edge's own kick decays by under
* 1 % between the two windows around the falling edge, so the step is that of the falling edge.
vfast fasts 0 pulse(0 {vdd} 0 200p 200p 49.8n 200n)
xdut vdd 0 rfp rfn lop lon ifp ifn vcm iref pd fast mulnullmixer
.option method=gear

.control
save v(xdut.fp) v(xdut.fn)
tran 10p 76n 0 20p
let filter = v(xdut.fp) - v(xdut.fn)
wrdata bypass.txt filter
.endc
.end
