core conversion gain
* set supplies and references
vsup vdd 0 {vdd}
vref vcm 0 {vcm}
vpdb pdb 0 {vdd}
ibgm vdd ibgm {iref}
ibcm vdd ibcm {iref}

* stand in for the injection mirrors
iinjp vdd ifp 0.5m
iinjn vdd ifn 0.5m

* drive the LO
vlop losp 0 sin(0.75 0.25 2.44g 0 0 0)
vlon losn 0 sin(0.75 0.25 2.44g 0 0 180)
rlop losp lobp 10
rlon losn lobn 10

* drive the RF through 50 Ohm and 1 pF
vrfp rfsp 0 sin(0 10m 2.45g 0 0 0)
vrfn rfsn 0 sin(0 10m 2.45g 0 0 180)
rrfp rfsp rfap 50
rrfn rfsn rfan 50
crfp rfap rfp 1p
crfn rfan rfn 1p

* load the IF outputs
cifp ifp 0 1p
cifn ifn 0 1p

xgm rfp rfn lobp lobn ifp ifn ibgm 0 tailp tailn gm_quad
xload vdd 0 ifp ifn vcm ctap ctap ibcm pdb load_cmfb

.option method=gear reltol=1e-4
.save v(ifp) v(ifn) v(rfp) v(rfn) i(vsup) v(tailp) v(ctap) v(xload.gate)
.control
tran 2p 500n 300n 4p
linearize v(ifp) v(ifn) v(rfp) v(rfn) i(vsup) v(tailp) v(ctap)
let t = time
let vout = v(ifp) - v(ifn)
let vin = v(rfp) - v(rfn)
let wif = 2*pi*10e6
let wrf = 2*pi*2.45e9
let aif = 2*sqrt(mean(vout*cos(wif*t))^2 + mean(vout*sin(wif*t))^2)
let arf = 2*sqrt(mean(vin*cos(wrf*t))^2 + mean(vin*sin(wrf*t))^2)
let gain = 20*log10(aif/arf)
let idd = -mean(i(vsup))*1e3
let cm = mean(v(ctap))
let vtail = mean(v(tailp))
let vdc = mean(vout)*1e3
echo "gain_db = $&gain"
echo "idd_ma = $&idd"
echo "cm_v = $&cm"
echo "tail_v = $&vtail"
echo "offset_mv = $&vdc"
echo "rf_gate_mv = $&arf"
echo "if_mv = $&aif"
.endc
.end
