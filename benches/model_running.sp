model_running conversion and output resistance with the LO running and the offset loop open
.include benches/include/macro.sp
.param rfpeak=1m
vlop los_p 0 sin(0.8 0.25 2.44g)
vlon los_n 0 sin(0.8 -0.25 2.44g)
iref vdd iref {iref}
vpd pds 0 0
vfast fasts 0 0

* differential test current into the outputs
itestp 0 ifp dc 5u
itestn 0 ifn dc -5u

* feed both sense inputs from one filter node, so the loop is open
xdut vdd 0 rfp rfn lop lon ifp ifn vcm iref pd fast cm cm rep rep fpf fnf fpf fpf tailp tailn mulnullmixer_open
.option method=gear

.control
* move the RF to 2.48 GHz
* The 40 MHz IF, the LO and the RF then all fill the 25 ns window with whole periods.
alter @vrfp[sin] = [ 0 1m 2.48g ]
alter @vrfn[sin] = [ 0 -1m 2.48g ]
save v(rfp) v(rfn) v(ifp) v(ifn)
tran 10p 35n 0 10p
let vin = v(rfp) - v(rfn)
let vout = v(ifp) - v(ifn)
wrdata model_running.txt vin vout
.endc
.end
