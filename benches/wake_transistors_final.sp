wake_transistors_final settled offset, filter drive with the LO running from a set filter voltage
.include benches/include/macro.sp
.param rfpeak=0
.param filter_start=0

* awake, fast low, LO running
vlop los_p 0 sin(0.8 0.25 2.44g)
vlon los_n 0 sin(0.8 -0.25 2.44g)
iref vdd iref {iref}
vpd pds 0 0
vfast fasts 0 0
xdut vdd 0 rfp rfn lop lon ifp ifn vcm iref pd fast mulnullmixer

* start the filter capacitor at filter_start across it
.ic v(xdut.fp)={vcm+filter_start/2} v(xdut.fn)={vcm-filter_start/2}

* take trapezoidal steps of at most 40 ps
.option method=trap klu
.control
save v(ifp) v(ifn) v(xdut.fp) v(xdut.fn)
tran 10p 200n 0 40p
let out = v(ifp) - v(ifn)
let filter = v(xdut.fp) - v(xdut.fn)
wrdata final.txt out filter
.endc
.end
