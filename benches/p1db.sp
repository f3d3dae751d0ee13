p1db input compression, RF amplitude steps
.include benches/include/macro.sp
.param rfpeak=2m
vlop los_p 0 sin(0.8 0.25 2.44g)
vlon los_n 0 sin(0.8 -0.25 2.44g)
iref vdd iref {iref}
vpd pds 0 0
vfast fasts 0 0
xdut vdd 0 rfp rfn lop lon ifp ifn vcm iref pd fast mulnullmixer

* 2 mV is the small-signal reference, and 20 and 35 mV bracket the 1 dB point, which the measure
* interpolates between the two steps around it. It reports the point as missing if the gain has not
* fallen 1 dB by the last step.
* Each step is read over one IF period from 30 ns, with steps of at most 30 ps as in the mixer bench.
.option method=trap
.control
save v(rfs_p) v(rfs_n) v(ifp) v(ifn)
set step = 0
foreach peak 2m 20m 35m
  alterparam rfpeak = $peak
  reset
  tran 10p 130n 0 30p
  let vin = v(rfs_p) - v(rfs_n)
  let vout = v(ifp) - v(ifn)
  set name = p1db{$step}.txt
  wrdata $name vin vout
  let next = $step + 1
  set step = "$&next"
  destroy
end
.endc
.end
