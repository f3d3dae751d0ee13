idd supply current, LO running
.include benches/include/macro.sp
.param rfpeak=0
vlop los_p 0 sin(0.8 0.25 2.44g)
vlon los_n 0 sin(0.8 -0.25 2.44g)
iref vdd iref {iref}
vpd pds 0 0
vfast fasts 0 0
xdut vdd 0 rfp rfn lop lon ifp ifn vcm iref pd fast mulnullmixer

* mean over 50 to 100 ns, steps of at most 40 ps
.option method=trap klu
.control
save i(vsup)
tran 10p 100n 0 40p
let isup = i(vsup)
wrdata idd.txt isup
.endc
.end
