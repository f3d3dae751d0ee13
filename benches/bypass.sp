bypass differential step on the filter nodes when fast falls, LO held
.include benches/include/macro.sp
.param rfpeak=0
vlop los_p 0 dc 1.05
vlon los_n 0 dc 0.55
iref vdd iref {iref}
vpd pds 0 0

* raise fast at the start and drop it at 10 ns
* The operating point is taken with fast low, because with the bypass on the offset loop stays
* closed through gmin stepping, which then fails. The rising edge's kick is about 0.01 uV and has
* decayed before the window ahead of the falling edge, so the step is that of the falling edge:
* at typical, samples 1 and 2 read 0.3987 and 0.4937 uV with the fall at 25 ns against 0.398 and
* 0.4939 uV with it at 50 ns, and on 7ad4fa0 samples 5 and 27 read 0.06508 and 1.113 uV with it at
* 10 ns against 0.06587 and 1.114 uV at 25 ns. Step size, with gear: with the fall at 50 ns, 10 ps
* read 0.4063 and 0.5059 uV, 50 ps 0.2941 and 0.4103 uV; on 7ad4fa0, sample 27 at typical with the
* fall at 10 ns read 1.113 uV at 20 ps, 1.017 uV at 30 ps and 0.934 uV at 50 ps with gear.
* The trapezoidal rule holds up better at 50 ps and takes 13 s against 23 s at 20 ps: samples 5 and
* 27 at typical read 0.06434 and 1.046 uV against 0.06508 and 1.113 uV with 20 ps and gear, about
* 6 % low at worst against a row 45 times larger. Steps of at most 50 ps with trap, then.
vfast fasts 0 pulse(0 {vdd} 0 200p 200p 9.8n 200n)
xdut vdd 0 rfp rfn lop lon ifp ifn vcm iref pd fast mulnullmixer
.option method=trap

.control
save v(xdut.fp) v(xdut.fn)
tran 10p 36n 0 50p
let filter = v(xdut.fp) - v(xdut.fn)
wrdata bypass.txt filter
.endc
.end
