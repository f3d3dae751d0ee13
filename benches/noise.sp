noise DSB noise figure estimate from .noise, LO held
.include benches/include/macro.sp
.param rfpeak=0
vlop los_p 0 dc 1.05
vlon los_n 0 dc 0.55
iref vdd iref {iref}
vpd pds 0 0
vfast fasts 0 0
xdut vdd 0 rfp rfn lop lon ifp ifn vcm iref pd fast mulnullmixer
.control
* The noise plots are named by ngspice's plot counter, so the noise analysis runs first.
noise v(ifp,ifn) vrfp dec 20 100k 100meg
setplot noise1
wrdata noise.txt onoise_spectrum
ac dec 20 100k 100meg
let h = (v(ifp) - v(ifn)) / (v(rfp) - v(rfn))
wrdata gain.txt h
ac dec 50 1g 5g
let h = (v(rfp) - v(rfn)) / (v(rfs_p) - v(rfs_n))
wrdata source.txt h
.endc
.end
