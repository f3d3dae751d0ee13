offset loop power-down leakage

.option method=gear reltol=1e-4

* supplies, bias pulled to vss, power-down asserted
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vibs ibs 0 0
vpdi pdi 0 {vdd}
vpdb pdb 0 0
vfast fast 0 0

* outputs held low, the worst case for the injection mirrors
vifp ifp 0 0
vifn ifn 0 0

* blocks under test
xfilter vdd 0 vcm ifp ifn fp fn fast pdi pdb offset_filter
xsense vdd 0 fp fn ifp ifn ibs pdb offset_sense

.control
set num_threads=1

* average the supply current over the last 100 ns
tran 1n 200n
set supply = $&v(vdd)
let filtered = v(fp) - v(fn)
meas tran supply avg i(vdd) from=100n to=200n
meas tran reference avg i(vcm) from=100n to=200n
meas tran clamp find filtered at=200n
let pd_na = -1e9*supply
let vcm_na = -1e9*reference
let clamp_uv = 1e6*clamp
echo "pd_na = $&pd_na"
echo "vcm_na = $&vcm_na"
echo "clamp_uv = $&clamp_uv"

* repeat with the outputs at vdd
alter vifp dc = $supply
alter vifn dc = $supply
tran 1n 200n
meas tran supplyhigh avg i(vdd) from=100n to=200n
let pd_high_na = -1e9*supplyhigh
echo "pd_high_na = $&pd_high_na"
.endc

.end
