held operating point with the LO held in each phase
.include benches/include/macro.sp
.param rfpeak=0
vlop los_p 0 dc 1.05
vlon los_n 0 dc 0.55
iref vdd iref {iref}
vpd pds 0 0
vfast fasts 0 0
xdut vdd 0 rfp rfn lop lon ifp ifn vcm iref pd fast mulnullmixer
.end
