wake_transistors_draws open-loop output offset with the LO running and the filter discharged
.include benches/include/macro.sp
.param rfpeak=0

* awake, fast low, LO running
vlop los_p 0 sin(0.8 0.25 2.44g)
vlon los_n 0 sin(0.8 -0.25 2.44g)
iref vdd iref {iref}
vpd pds 0 0
vfast fasts 0 0

* feed both sense inputs from one filter node, as a discharged filter does at wake-up
xdut vdd 0 rfp rfn lop lon ifp ifn vcm iref pd fast cm cm rep rep fpf fnf fpf fpf tailp tailn mulnullmixer_open

* At typ the mean output of draw 23 moved 0.01 mV between 43 and 120 ns, so 50 ns is enough.
.option method=trap klu
.control
set num_threads=1
save v(ifp) v(ifn)
tran 10p 50n 0 40p
let out = v(ifp) - v(ifn)
wrdata draw.txt out
.endc
.end
