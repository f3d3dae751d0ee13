cmwake output common mode after power-down release, LO running
.include benches/include/macro.sp
.param rfpeak=0
vlop los_p 0 sin(0.8 0.25 2.44g)
vlon los_n 0 sin(0.8 -0.25 2.44g)
iref vdd iref pulse(0 {iref} 20n 200p 200p 10 20)
vpd pds 0 pulse({vdd} 0 20n 200p 200p 10 20)
vfast fasts 0 0
xdut vdd 0 rfp rfn lop lon ifp ifn vcm iref pd fast mulnullmixer
* End at 320 ns, 120 ns past the 200 ns row from release: at slow_cold, the slowest corner, the
* error stays within 9.5 mV (LO ripple included) from 250 ns on and its mean moves by 0.1 mV from
* 300 to 400 ns, against the 20 mV band.
* Steps of at most 40 ps with the trapezoidal rule: at slow_cold on 7ad4fa0 this read 171.28 ns in
* 2.9 minutes against 171.47 ns with 10 ps and gear, which took about 10 minutes.
.option method=trap klu
.control
save v(ifp) v(ifn) v(vcm)
tran 10p 320n 0 40p
let cmerror = (v(ifp) + v(ifn)) / 2 - v(vcm)
wrdata cmwake.txt cmerror
.endc
.end
