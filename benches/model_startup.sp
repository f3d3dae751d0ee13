model_startup power-down release, then the bypass on and off, LO held
.include benches/include/macro.sp
.param rfpeak=0
vlop los_p 0 dc 1.05
vlon los_n 0 dc 0.55
iref vdd iref pulse(0 {iref} 20n 200p 200p 10 20)
vpd pds 0 pulse({vdd} 0 20n 200p 200p 10 20)

* raise fast once the core has settled and drop it 50 ns later
vfast fasts 0 pulse(0 {vdd} 250n 200p 200p 49.8n 1)
xdut vdd 0 rfp rfn lop lon ifp ifn vcm iref pd fast mulnullmixer
* Shunt every node by 10 GOhm: without it the extracted core's power-down state stops the
* transient within a few ns at the vcm source (timestep too small).
.option method=gear rshunt=1e10

.control
save i(vsup) v(xdut.fp) v(xdut.fn)
tran 20p 330n 0 0.2n
let supply = -i(vsup)
let filter = v(xdut.fp) - v(xdut.fn)
wrdata model_startup.txt supply filter
.endc
.end
