core wake-up from power-down
* set supplies and references
vsup vdd 0 {vdd}
vref vcm 0 {vcm}

* release power-down at 20 ns
vpd pdsrc 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
rpd pdsrc pd 1k
cpd pd 0 10f
epdb pdbsrc 0 vdd pd 1
rpdb pdbsrc pdb 1k
cpdb pdb 0 10f

* stand in for the bias, off and grounded in power-down
ibgm vdd ibgm pwl(0 0 20n 0 25n {iref})
ibcm vdd ibcm pwl(0 0 20n 0 25n {iref})
sbgm ibgm 0 pd 0 clamp
sbcm ibcm 0 pd 0 clamp
.model clamp sw vt={vdd/2} vh=0 ron=1k roff=1e12

* stand in for the injection mirrors, 20 ns rise
* Limit their compliance near vdd like a PMOS mirror, since an ideal source would drive the outputs far above the rail.
vramp ramp 0 pwl(0 0 20n 0 40n 1)
binjp vdd ifp i = 0.5m*v(ramp)*min(1, max(0, (v(vdd) - v(ifp))/0.15))
binjn vdd ifn i = 0.5m*v(ramp)*min(1, max(0, (v(vdd) - v(ifn))/0.15))

* run the LO
vlop losp 0 sin(0.75 0.25 2.44g 0 0 0)
vlon losn 0 sin(0.75 0.25 2.44g 0 0 180)
rlop losp lobp 10
rlon losn lobn 10

* rest the RF sources
rrfp rfap 0 50
rrfn rfan 0 50
crfp rfap rfp 1p
crfn rfan rfn 1p

* load the IF outputs
cifp ifp 0 1p
cifn ifn 0 1p

xgm rfp rfn lobp lobn ifp ifn ibgm 0 tailp tailn gm_quad
xload vdd 0 ifp ifn vcm ctap ctap ibcm pdb load_cmfb

.option method=gear reltol=1e-4
.save v(vcm) v(ifp) v(ifn) v(rfp) v(ctap) v(xload.gate) i(vsup)
.control
tran 5p 420n 0 10p

* average out the LO ripple over one LO period
linearize v(vcm) v(ifp) v(ifn) v(rfp) v(ctap) v(xload.gate) i(vsup)
let cm = (v(ifp) + v(ifn))/2
let points = floor(409.836p/5p)
let gate = v(rfp)
let cmavg = cm
let gateavg = gate
let k = points
while k < length(cm)
  let cmavg[k] = mean(cm[k-points,k-1])
  let gateavg[k] = mean(gate[k-points,k-1])
  let k = k + 1
end
let err = abs(cmavg - v(vcm))
meas tran tlast when err=0.02 cross=last
let settle = (tlast - 20n)*1e9
let gatefinal = mean(gate[length(gate)-2000,length(gate)-1])
let gateerr = abs(gateavg - gatefinal) - 0.01*gatefinal
meas tran tgate when gateerr=0 cross=last
let gatens = (tgate - 20n)*1e9
let cmfinal = mean(cmavg[length(cm)-2000,length(cm)-1])
echo "settle_ns = $&settle"
echo "gate_settle_ns = $&gatens"
echo "cm_final_v = $&cmfinal"
.endc
.end
