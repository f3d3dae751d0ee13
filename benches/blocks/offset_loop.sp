offset loop gain and phase margin

.option method=gear reltol=1e-4

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
iibs vdd ibs {iref}
vpdi pdi 0 0
vpdb pdb 0 {vdd}

* fast select, 0 low and 1 high
vsel sel 0 0
efast fastsource 0 sel 0 {vdd}
rfast fastsource fast 1k

* mixer core stand-in
vin vin 0 0
gcorep ifp 0 vin 0 6.5m
gcoren 0 ifn vin 0 6.5m
rloadp ifp vcm 2.2k
rloadn ifn vcm 2.2k
cloadp ifp 0 1p
cloadn ifn 0 1p
bservop ifp 0 i = 1*((v(ifp)+v(ifn))/2 - v(vcm))
bservon ifn 0 i = 1*((v(ifp)+v(ifn))/2 - v(vcm))

* blocks under test
xfilter vdd 0 vcm ifp ifn fpf fnf fast pdi pdb offset_filter
xsense vdd 0 fps fns ifp ifn ibs pdb offset_sense

* break the loop at the sense inputs, closed at DC
lbreakp fpf fps 1e9
lbreakn fnf fns 1e9
vtestp testp 0 dc 0 ac 0.5
vtestn testn 0 dc 0 ac 0.5 180
ctestp testp fps 1
ctestn testn fns 1

.control
set num_threads=1

* run the loop with fast low, then high
foreach state 0 1
  alter vsel dc = $state
  ac dec 40 0.1 1g
  let loop = -(v(fpf)-v(fnf))/(v(fps)-v(fns))
  let loopmag = mag(loop)
  let loopdeg = 180/pi*cph(loop)
  meas ac unity when loopmag=1 fall=1
  meas ac phase find loopdeg at=unity
  let dcgain = loopmag[0]
  let margin = 180 + phase
  let unity_khz = unity/1e3
  if $state = 0
    set pm_low = $&margin
    echo "loop_gain = $&dcgain"
    echo "unity_fast_low_khz = $&unity_khz"
    echo "pm_fast_low_deg = $&margin"
  else
    echo "loop_gain_fast = $&dcgain"
    echo "unity_fast_high_khz = $&unity_khz"
    echo "pm_fast_high_deg = $&margin"
  end
end

* report the worse margin of the two states
let pm_deg = margin
if $pm_low < margin
  let pm_deg = $pm_low
end
echo "pm_deg = $&pm_deg"

* find the gate-line pole in the last sweep
let gateline = mag(v(xsense.gp)/v(xsense.dp))
meas ac gatepole when gateline=0.7071 fall=1
let gate_pole_mhz = gatepole/1e6
echo "gate_pole_mhz = $&gate_pole_mhz"
.endc

.end
