model_if conversion gain at one IF, whole circuit, LO running
.include benches/include/macro.sp
.param rfpeak=0
.param if_frequency=3meg
vlop los_p 0 sin(0.8 0.25 2.44g)
vlon los_n 0 sin(0.8 -0.25 2.44g)
iref vdd iref {iref}
vpd pds 0 0
vfast fasts 0 0

* RF of 1 mV at the LO plus the IF, the Norton form of a source behind the macro's own 50 Ohm
irfp 0 rfc_p sin(0 {1m / 50} {2.44g + if_frequency})
irfn 0 rfc_n sin(0 {-1m / 50} {2.44g + if_frequency})
xdut vdd 0 rfp rfn lop lon ifp ifn vcm iref pd fast mulnullmixer

* the mixer bench's step and rule; the run is one IF period from 30 ns
.option method=trap
.control
save v(rfp) v(rfn) v(ifp) v(ifn)
tran 10p 363.33n 0 30p
let vin = v(rfp) - v(rfn)
let vout = v(ifp) - v(ifn)
wrdata model_if.txt vin vout
.endc
.end
