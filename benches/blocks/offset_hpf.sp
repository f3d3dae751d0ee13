offset loop high-pass corner, offset and bypass step

.option method=gear reltol=1e-4

* supplies and references
vdd vdd 0 {vdd}
vdds vdds 0 {vdd}
vcm vcm 0 {vcm}
iibs vdds ibs {iref}
vpdi pdi 0 0
vpdb pdb 0 {vdd}

* fast is low for op and ac, and falls at 2 us in the transient
vfast fastsource 0 dc 0 pwl(0 {vdd} 2u {vdd} 2.0002u 0)
rfast fastsource fast 1k

* mixer core stand-in with a 10 mV input offset
vin vin 0 dc 10m ac 1
gcorep ifp 0 vin 0 6.5m
gcoren 0 ifn vin 0 6.5m
rloadp ifp vcm 2.2k
rloadn ifn vcm 2.2k
cloadp ifp 0 1p
cloadn ifn 0 1p
bservop ifp 0 i = 1*((v(ifp)+v(ifn))/2 - v(vcm))
bservon ifn 0 i = 1*((v(ifp)+v(ifn))/2 - v(vcm))

* blocks under test, injection monitored at the sense pins
xfilter vdd 0 vcm ifp ifn fp fn fast pdi pdb offset_filter
xsense vdds 0 fp fn senseifp senseifn ibs pdb offset_sense
vmonp ifp senseifp 0
vmonn ifn senseifn 0

.control
set num_threads=1

* measure the operating point
op
set supply = $&v(vdd)
let offset_mv = 1e3*abs(v(ifp)-v(ifn))
let injection_p_ua = -1e6*i(vmonp)
let injection_n_ua = -1e6*i(vmonn)
let sense_ua = -1e6*i(vdds) - injection_p_ua - injection_n_ua
let open_loop_mv = 1e3*0.010*13m*2.2k
echo "offset_mv = $&offset_mv"
echo "open_loop_mv = $&open_loop_mv"
echo "injection_p_ua = $&injection_p_ua"
echo "injection_n_ua = $&injection_n_ua"
let injection_ua = (injection_p_ua + injection_n_ua)/2
echo "injection_ua = $&injection_ua"
echo "sense_ua = $&sense_ua"

* sweep the baseband response with fast low
ac dec 40 10 100meg
let gain = mag((v(ifp)-v(ifn))/v(vin))
meas ac midband find gain at=1meg
let edge = midband/sqrt(2)
meas ac corner when gain=edge rise=1
let corner_khz = corner/1e3
echo "midband_gain = $&midband"
echo "corner_khz = $&corner_khz"

* measure the bypass step as fast falls from a settled fast state
alter vfast dc = $supply
tran 1n 2.2u 1.9u
let filtered = v(fp) - v(fn)
let common = (v(fp) + v(fn))/2
meas tran before find filtered at=1.99u
meas tran after find filtered at=2.05u
meas tran commonbefore find common at=1.99u
meas tran commonafter find common at=2.05u
let step_uv = 1e6*(after - before)
let common_step_uv = 1e6*(commonafter - commonbefore)
echo "step_uv = $&step_uv"
echo "common_step_uv = $&common_step_uv"
.endc

.end
