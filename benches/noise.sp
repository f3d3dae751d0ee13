noise DSB noise figure estimate from .noise, LO held and at its crossing
.include benches/include/macro.sp
.param rfpeak=0
.param cgate=1n
.param cshort=1e-18
vlop los_p 0 dc 1.05
vlon los_n 0 dc 0.55
iref vdd iref {iref}
vpd pds 0 0
vfast fasts 0 0
xdut vdd 0 rfp rfn lop lon ifp ifn vcm iref pd fast mulnullmixer

* hold the Gm gates at RF impedance
* With the LO held, noise of the gate bias network would reach the IF at baseband, which a
* switching quad moves away from it. These capacitors keep it out of the IF-band runs. Its
* RF-band share, shunted by the 50 Ohm sources, is left out of the estimate.
cgatep rfp 0 {cgate}
cgaten rfn 0 {cgate}

* short the outputs at the IF for the crossing run
* At the crossing the quad joins ifp and ifn through its switches, so the output voltage
* says little about the switches' noise current. With the outputs shorted, that current and the
* held gain are both read into the same capacitors.
cshortp ifp 0 {cshort}
cshortn ifn 0 {cshort}

.control
* The noise plots are named by ngspice's plot counter, so each noise analysis is read by name
* straight after it runs. Five points a decade from 100 kHz cover the IF band to 25 MHz.
noise v(ifp,ifn) vrfp dec 5 100k 25.2meg 1
setplot noise1
set filetype=ascii
write parts.raw
ac dec 5 100k 25.2meg
let h = (v(ifp) - v(ifn)) / (v(rfp) - v(rfn))
wrdata gain.txt h

* read the held gain and the crossing noise into the shorted outputs
alterparam cshort = 1u
reset
ac dec 5 100k 25.2meg
let h = (v(ifp) - v(ifn)) / (v(rfp) - v(rfn))
wrdata gain_cross.txt h
alter vlop dc = 0.8
alter vlon dc = 0.8
noise v(ifp,ifn) vrfp dec 5 100k 25.2meg 1
setplot noise3
write parts_cross.raw

* take the source noise at the gates at RF, without the holding capacitors
alterparam cgate = 1e-18
alterparam cshort = 1e-18
reset
alter vlop dc = 1.05
alter vlon dc = 0.55
ac dec 50 1g 5g
let h = (v(rfp) - v(rfn)) / (v(rfs_p) - v(rfs_n))
wrdata source.txt h
.endc
.end
