open_offset open-loop output offset, LO held in each phase
.include benches/include/macro.sp
.param rfpeak=0
* The LO's negative side mirrors vlop about 0.8 V, so that one DC sweep of vlop holds the LO in
* phase 1 (1.05/0.55 V) at its first point and in phase 2 (0.55/1.05 V) at its last. Each point
* starts from the one before, so the second phase takes a few Newton steps instead of a second
* operating point from scratch with gmin stepping.
vlop los_p 0 dc 1.05
elon los_n lomid los_p 0 -1
vlomid lomid 0 1.6
iref vdd iref {iref}
vpd pds 0 0
vfast fasts 0 0

* feed both sense inputs from one filter node, as a discharged filter does at wake-up
xdut vdd 0 rfp rfn lop lon ifp ifn vcm iref pd fast cm cm rep rep fpf fnf fpf fpf tailp tailn mulnullmixer_open

.control
dc vlop 1.05 0.55 -0.125
let open = v(ifp) - v(ifn)
let last = length(open) - 1
let lo_first = v(los_p)[0] - v(los_n)[0]
let lo_last = v(los_p)[last] - v(los_n)[last]
print lo_first
print lo_last
let open_phase1 = open[0]
let open_phase2 = open[last]
print open_phase1
print open_phase2
.endc
.end
