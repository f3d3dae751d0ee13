p1db input compression, RF amplitude steps
.include benches/include/macro.sp
.param rfpeak=2m
vlop los_p 0 sin(0.8 0.25 2.44g)
vlon los_n 0 sin(0.8 -0.25 2.44g)
iref vdd iref {iref}
vpd pds 0 0
vfast fasts 0 0
xdut vdd 0 rfp rfn lop lon ifp ifn vcm iref pd fast mulnullmixer
* 2 mV is the small-signal reference; 20 and 35 mV bracket the 1 dB point, which the measure
* interpolates between the two steps around it and which it reports as missing if the gain has not
* fallen 1 dB by the last step. Each step is a 130 ns transient, so steps are few. In the CI run of
* 6f21870 at typical the steps of 2, 20, 35 and 50 mV read 20.02, 19.68, 18.77 and 17.55 dB, so the
* point (-23.45 dBm) lay between 20 and 35 mV and the 50 mV step was not read; it is left out.
* Gains are read over one IF period from 30 ns: at slow_cold, windows of 50-150, 100-200 and
* 200-300 ns of 300 ns steps gave -25.67, -25.68 and -25.68 dBm, and at typical the 150 ns steps
* of 7ad4fa0 cut at 130 ns gave -23.45 dBm against -23.46 dBm.
* Steps of at most 20 ps with the trapezoidal rule: at typical on 7ad4fa0 the four 130 ns steps read
* -23.45 dBm in 8.6 minutes against -23.46 dBm with 150 ns steps of at most 10 ps and gear in 22.7.
.option method=trap
.control
save v(rfs_p) v(rfs_n) v(ifp) v(ifn)
set step = 0
foreach peak 2m 20m 35m
  alterparam rfpeak = $peak
  reset
  tran 10p 130n 0 20p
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
