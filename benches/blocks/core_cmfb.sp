core CMFB loop stability
* set supplies and references
vsup vdd 0 {vdd}
vref vcm 0 {vcm}
vpdb pdb 0 {vdd}
ibgm vdd ibgm {iref}
ibcm vdd ibcm {iref}

* stand in for the injection mirrors
iinjp vdd ifp 0.5m
iinjn vdd ifn 0.5m

* hold the LO in one phase
rlop lop lobp 50
rlon lon lobn 50
vlop lop 0 1.0
vlon lon 0 0.5

* rest the RF sources
rrfp rfap 0 50
rrfn rfan 0 50
crfp rfap rfp 1p
crfn rfan rfn 1p

* load the IF outputs
cifp ifp 0 1p
cifn ifn 0 1p

* probe the loop between ctap and cmsense
vsense join cmsense 0
vinject join ctap dc 0 ac 1
iinject 0 join dc 0 ac 0

xgm rfp rfn lobp lobn ifp ifn ibgm 0 tailp tailn gm_quad
xload vdd 0 ifp ifn vcm ctap cmsense ibcm pdb load_cmfb

.control
* inject a voltage
ac dec 40 1e3 10e9
let tv = -v(ctap)/v(cmsense)

* inject a current and combine both runs
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 40 1e3 10e9
let ti = i(vinject)/i(vsense)
let tv = ac1.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loopmag = mag(loop)
let loopphase = 180/pi*cph(loop)
let dcgain = db(loopmag[0])
meas ac ugf_hz when loopmag=1 fall=1
meas ac phase_ugf find loopphase at=ugf_hz
let pm = 180 + phase_ugf
let ugf = ugf_hz/1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf"
echo "dc_loop_db = $&dcgain"
.endc
.end
