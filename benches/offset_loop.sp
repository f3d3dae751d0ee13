offset_loop offset loop gain with the bypass off and on, broken at the sense inputs
.include benches/include/macro.sp
.param rfpeak=0
.csparam fasthigh={vdd}
vlop los_p 0 dc 1.05
vlon los_n 0 dc 0.55
iref vdd iref {iref}
vpd pds 0 0
vfast fasts 0 0
vbreakp fps fpf dc 0 ac 0.5
vbreakn fns fnf dc 0 ac 0.5 180
xdut vdd 0 rfp rfn lop lon ifp ifn vcm iref pd fast cm cm rep rep fpf fnf fps fns tailp tailn mulnullmixer_open

* start the operating point at the balance
* Without nodesets, the bypass-on point at slow_cold came only from the transient fallback. With
* the outputs and filter nodes at vcm (written as 0.6 V, vcm at every corner) it converges by gmin
* or source stepping at the four corners, and so does the reversed-injection fault's, which must
* stay at its unstable balance to be measured. Nodesets on every filter node, or the bypass-on
* point taken first, lost that for the fault at slow_cold.
.nodeset v(ifp)=0.6 v(ifn)=0.6 v(fpf)=0.6 v(fnf)=0.6
.control
ac dec 20 10m 1g
let loop = -(v(fpf) - v(fnf)) / (v(fps) - v(fns))
wrdata bypass_off.txt loop
alter vfast dc=$&fasthigh
ac dec 20 10m 1g
let loop = -(v(fpf) - v(fnf)) / (v(fps) - v(fns))
wrdata bypass_on.txt loop
.endc
.end
