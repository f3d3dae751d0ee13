open_offset open-loop output offset, LO held in each phase
.include benches/include/macro.sp
.param rfpeak=0
vlop los_p 0 dc 1.05
vlon los_n 0 dc 0.55
iref vdd iref {iref}
vpd pds 0 0
vfast fasts 0 0

* feed both sense inputs from one filter node, as a discharged filter does at wake-up
xdut vdd 0 rfp rfn lop lon ifp ifn vcm iref pd fast cm cm rep rep fpf fnf fpf fpf tailp tailn mulnullmixer_open

.control
op
let open_phase1 = v(ifp) - v(ifn)
print open_phase1
alter vlop dc=0.55
alter vlon dc=1.05
op
let open_phase2 = v(ifp) - v(ifn)
print open_phase2
.endc
.end
