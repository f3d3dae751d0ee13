model_baseband conversion gain against IF, baseband model, fast low
.include benches/include/model_macro.sp
.param rfpeak=0
vlop los_p 0 0.8
vlon los_n 0 0.8
vpd pds 0 0
vfast fasts 0 0
xdut vdd 0 rfp rfn lop lon ifp ifn vcm iref pd fast mulnullmixer

* The RF sources' AC drive stands for the IF envelope at the Gm gates.
.control
ac dec 20 100 100meg
let h = (v(ifp) - v(ifn)) / (v(rfp) - v(rfn))
wrdata gain_if.txt h
.endc
.end
