pdn power-down current entered from operation, LO running
.include benches/include/macro.sp
.param rfpeak=0
vlop los_p 0 sin(0.8 0.25 2.44g)
vlon los_n 0 sin(0.8 -0.25 2.44g)
iref vdd iref pulse({iref} 0 50n 200p 200p 10 20)
vpd pds 0 pulse(0 {vdd} 50n 200p 200p 10 20)
vfast fasts 0 0
xdut vdd 0 rfp rfn lop lon ifp ifn vcm iref pd fast mulnullmixer
.option method=gear
.control
save i(vsup)
tran 10p 450n 0 10p
let isup = i(vsup)
wrdata pdn.txt isup
.endc
.end
