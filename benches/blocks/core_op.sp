core operating point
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
vlop lobp 0 1.0
vlon lobn 0 0.5

* leave the RF ports open at DC
crfp rfp 0 1p
crfn rfn 0 1p
cifp ifp 0 1p
cifn ifn 0 1p

xgm rfp rfn lobp lobn ifp ifn ibgm 0 tailp tailn gm_quad
xload vdd 0 ifp ifn vcm ctap ctap ibcm pdb load_cmfb

.control
op
let im1 = 8*@n.xgm.xm1a.nsg13_lv_nmos[ids]*1e3
let gm1 = 8*@n.xgm.xm1a.nsg13_lv_nmos[gm]*1e3
let gmid1 = gm1/im1
let cgg1 = 8*@n.xgm.xm1a.nsg13_lv_nmos[cgg]*1e15
let ip1 = 4*@n.xload.xp1a.nsg13_lv_pmos[ids]*1e3
let rop1 = 1/(4*@n.xload.xp1a.nsg13_lv_pmos[gds])*1e-3
let gmp1 = 4*@n.xload.xp1a.nsg13_lv_pmos[gm]*1e3
let vg = v(rfp)
let vt = v(tailp)
let vgate = v(xload.gate)
let idd = -i(vsup)*1e3
echo "im1_ma = $&im1"
echo "gm1_ms = $&gm1"
echo "gmid1 = $&gmid1"
echo "cgg1_ff = $&cgg1"
echo "ip1_ma = $&ip1"
echo "rop1_kohm = $&rop1"
echo "gmp1_ms = $&gmp1"
echo "vgate_rf = $&vg"
echo "vtail = $&vt"
echo "vgate_load = $&vgate"
echo "idd_ma = $&idd"
.endc
.end
