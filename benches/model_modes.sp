model_modes conversion gain of one mode of the model at one IF, Gm gates driven directly
.param tone_frequency=1meg
.param tone_phase=90
vsup vdd 0 {vdd}
vref vcm 0 {vcm}
iref vdd iref {iref}
cloadp ifp 0 1p
cloadn ifn 0 1p
vlop lop 0 sin(0.8 0.25 2.44g)
vlon lon 0 sin(0.8 -0.25 2.44g)
vpd pd 0 0
vfast fast 0 0

* 1 mV at the gates: the RF with the LO running, or its IF envelope, a cosine, for the baseband mode
vrfp rfp 0 sin(0.5 0.5m {tone_frequency} 0 0 {tone_phase})
vrfn rfn 0 sin(0.5 -0.5m {tone_frequency} 0 0 {tone_phase})
xdut vdd 0 rfp rfn lop lon ifp ifn vcm iref pd fast mulnullmixer

.option method=trap
.control
save v(rfp) v(rfn) v(ifp) v(ifn)
tran 10p 2u 0 20p
let vin = v(rfp) - v(rfn)
let vout = v(ifp) - v(ifn)
wrdata model_modes.txt vin vout
.endc
.end
