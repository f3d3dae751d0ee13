bypass differential step on the filter nodes when fast falls, LO held
.include benches/include/macro.sp
.param rfpeak=0
vlop los_p 0 dc 1.05
vlon los_n 0 dc 0.55
iref vdd iref {iref}
vpd pds 0 0

* raise fast at the start and drop it at 10 ns
* The operating point is taken with fast low, because with the bypass on gmin stepping fails. The
* rising edge's kick has decayed before the window ahead of the falling edge.
vfast fasts 0 pulse(0 {vdd} 0 200p 200p 9.8n 200n)
xdut vdd 0 rfp rfn lop lon ifp ifn vcm iref pd fast mulnullmixer

* force time points every 25 ps from 9.9 to 11 ns
* The step is made in the falling edge and the kick that follows it, and longer steps there read it
* low. Elsewhere nothing moves, so the step is left to the error control up to 1 ns.
vmark mark 0 pwl(0 0 9.900n 0 9.925n 0 9.950n 0 9.975n 0 10.000n 0 10.025n 0 10.050n 0
+ 10.075n 0 10.100n 0 10.125n 0 10.150n 0 10.175n 0 10.200n 0 10.225n 0 10.250n 0
+ 10.275n 0 10.300n 0 10.325n 0 10.350n 0 10.375n 0 10.400n 0 10.425n 0 10.450n 0
+ 10.475n 0 10.500n 0 10.525n 0 10.550n 0 10.575n 0 10.600n 0 10.625n 0 10.650n 0
+ 10.675n 0 10.700n 0 10.725n 0 10.750n 0 10.775n 0 10.800n 0 10.825n 0 10.850n 0
+ 10.875n 0 10.900n 0 10.925n 0 10.950n 0 10.975n 0 11.000n 0)
rmark mark 0 1k

.option method=trap klu
.control
save v(xdut.fp) v(xdut.fn)
tran 10p 36n 0 1n
let filter = v(xdut.fp) - v(xdut.fn)
wrdata bypass.txt filter
.endc
.end
