model_load output impedance with the LO running, no RF, and the offset loop open
.include benches/include/macro.sp
.param rfpeak=0
vlop los_p 0 sin(0.8 0.25 2.44g)
vlon los_n 0 sin(0.8 -0.25 2.44g)
iref vdd iref {iref}
vpd pds 0 0
vfast fasts 0 0

* differential test current into the outputs, DC and 10 MHz
itestp 0 testp dc 5u sin(5u 2.5u 10meg)
itestn 0 testn dc -5u sin(-5u -2.5u 10meg)
vtestp testp ifp 0
vtestn testn ifn 0

* feed both sense inputs from one filter node, so the loop is open
xdut vdd 0 rfp rfn lop lon ifp ifn vcm iref pd fast cm cm rep rep fpf fnf fpf fpf tailp tailn mulnullmixer_open
* take trapezoidal steps of at most 20 ps
.option method=trap

.control
* One 10 MHz period from 20 ns, after the outputs have left the balanced LO of the operating point
save v(ifp) v(ifn) i(vtestp) i(vtestn)
tran 10p 120n 0 20p
let test = i(vtestp) - i(vtestn)
let vout = v(ifp) - v(ifn)
wrdata model_load.txt test vout
.endc
.end
