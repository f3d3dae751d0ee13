offset_loop offset loop gain with the bypass off and on, broken at the sense inputs
.include benches/include/macro.sp
.param rfpeak=0
.csparam fasthigh={vdd}
vlop los_p 0 dc 1.05
vlon los_n 0 dc 0.55
iref vdd iref {iref}
vpd pds 0 0
vfast fasts 0 0
* break the loop at the sense inputs, which take the filter outputs' common mode and a test signal
* The differential loop is open at DC as well as in .ac, so the operating point is the one balance of
* the symmetric circuit, and the reversed-injection fault cannot latch. The common-mode path stays
* closed, as in the macro.
vtestp tp 0 dc 0 ac 0.5
vtestn tn 0 dc 0 ac 0.5 180
bsensep fps 0 v = 0.5*(v(fpf) + v(fnf)) + v(tp)
bsensen fns 0 v = 0.5*(v(fpf) + v(fnf)) + v(tn)
xdut vdd 0 rfp rfn lop lon ifp ifn vcm iref pd fast cm cm rep rep fpf fnf fps fns tailp tailn mulnullmixer_open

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
