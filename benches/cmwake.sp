cmwake output common mode after power-down release, LO running
.include benches/include/macro.sp
.param rfpeak=0
vlop los_p 0 sin(0.8 0.25 2.44g)
vlon los_n 0 sin(0.8 -0.25 2.44g)
iref vdd iref pulse(0 {iref} 20n 200p 200p 10 20)
vpd pds 0 pulse({vdd} 0 20n 200p 200p 10 20)
vfast fasts 0 0
xdut vdd 0 rfp rfn lop lon ifp ifn vcm iref pd fast mulnullmixer

* start the power-down operating point from the outputs and filter nodes at vcm, bias lines low
* The values are written as numbers (0.6 V is vcm at every corner). KLU found no operating point in
* power-down and left it to ngspice's transient fallback, so the default solver is used.
.nodeset v(ifp)=0.6 v(ifn)=0.6 v(xdut.fp)=0.6 v(xdut.fn)=0.6 v(xdut.cm)=0.6 v(xdut.tailp)=0 v(xdut.tailn)=0
+ v(xdut.xopen.ibgm)=0 v(xdut.xopen.ibcm)=0 v(xdut.xopen.ibs)=0 v(xdut.xopen.ibl)=0 v(xdut.xopen.ibq)=0
+ v(xdut.xopen.ibt)=0 v(xdut.xopen.lobp)=0 v(xdut.xopen.lobn)=0 v(xdut.rep)=0 v(xdut.xopen.pdb)=0

* end 40 ns past the row's 200 ns from release
* Steps of at most 40 ps with the trapezoidal rule; longer ones took more Newton iterations.
.option method=trap
.control
save v(ifp) v(ifn) v(vcm)
tran 10p 260n 0 40p
let cmerror = (v(ifp) + v(ifn)) / 2 - v(vcm)
wrdata cmwake.txt cmerror
.endc
.end
