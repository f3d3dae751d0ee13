held operating point with the LO held in each phase
.include benches/include/macro.sp
.param rfpeak=0

* mirror the LO's negative side about 0.8 V
* One DC sweep of vlop then holds the LO in phase 1 (1.05/0.55 V) at its first point and in phase 2
* (0.55/1.05 V) at its last.
vlop los_p 0 dc 1.05
elon los_n lomid los_p 0 -1
vlomid lomid 0 1.6

iref vdd iref {iref}
vpd pds 0 0
vfast fasts 0 0
xdut vdd 0 rfp rfn lop lon ifp ifn vcm iref pd fast mulnullmixer
.end
