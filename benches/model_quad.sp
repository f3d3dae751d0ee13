model_quad quad commutation with the LO running, test current into the Gm drains, outputs held
.include benches/include/macro.sp
.param rfpeak=0
vlop los_p 0 sin(0.8 0.25 2.44g)
vlon los_n 0 sin(0.8 -0.25 2.44g)
iref vdd iref {iref}
vpd pds 0 0
vfast fasts 0 0

* hold the outputs at the reference and read their current
vholdp ifp vcm 0
vholdn ifn vcm 0

* hold the Gm gates at AC
* The tail's RF voltage reaches the gates through Cgd and the bench source, and M1/M2 would then
* return a current of their own. In the mixer bench that voltage is part of the gate voltage read.
cgatep rfp 0 1
cgaten rfn 0 1

* differential test current into the Gm drains at 2.48 GHz
* The 40 MHz IF, the LO and the test current then fill the 25 ns window with whole periods.
itestp 0 testp sin(0 20u 2.48g)
itestn 0 testn sin(0 -20u 2.48g)
vtestp testp tailp 0
vtestn testn tailn 0

* feed both sense inputs from one filter node, so the loop is open
xdut vdd 0 rfp rfn lop lon ifp ifn vcm iref pd fast cm cm rep rep fpf fnf fpf fpf tailp tailn mulnullmixer_open
.option method=gear

.control
save i(vholdp) i(vholdn) i(vtestp) i(vtestn)
tran 10p 35n 0 10p
let test = i(vtestp) - i(vtestn)
let held = i(vholdp) - i(vholdn)
wrdata model_quad.txt test held
.endc
.end
