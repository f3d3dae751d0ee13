noise DSB noise figure estimate from .noise, LO held
.include benches/include/macro.sp
.param rfpeak=0
.param cgate=1n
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

.control
* The noise plots are named by ngspice's plot counter, so the noise analysis runs first.
* The summary at every point gives each generator's share: the source resistors' share is
* taken out of the circuit's noise and replaced with the source noise at 290 K, and the rest
* is written whole for the grouping. The sweep spans only the IF, to keep that file small.
noise v(ifp,ifn) vrfp lin 3 9meg 11meg 1
setplot noise1
wrdata noise.txt onoise_spectrum onoise_rrfp onoise_rrfn
set filetype=ascii
write parts.raw
ac dec 20 100k 100meg
let h = (v(ifp) - v(ifn)) / (v(rfp) - v(rfn))
wrdata gain.txt h

* take the source noise at the gates at RF, without the holding capacitors
alterparam cgate = 1e-18
reset
ac dec 50 1g 5g
let h = (v(rfp) - v(rfn)) / (v(rfs_p) - v(rfs_n))
wrdata source.txt h
.endc
.end
