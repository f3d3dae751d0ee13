bias currents, start-up and power-down

* supplies
vsupply vdd 0 {vdd}
vbenchsupply vddbench 0 {vdd}

* power-down from 0 to 5 ns and again from 100 ns, 200 ps edges through 1 kOhm
vpd pdsrc 0 pwl(0 {vdd} 5n {vdd} 5.2n 0 100n 0 100.2n {vdd})
rpd pdsrc pd 1k
iiref vddbench iref pwl(0 0 5n 0 5.2n {iref} 100n {iref} 100.2n 0)

xbias vdd 0 iref pd pdi pdb ibgm ibcm ibs ibl bias

* power-down rail loads
cpdi pdi 0 150f
cpdb pdb 0 150f

* receiving diodes, each sensed by a zero volt source, with their mirror gate load
vsensegm ibgm gmdiode 0
vsensecm ibcm cmdiode 0
vsenses ibs sdiode 0
vsensel ibl ldiode 0
xdgm gmdiode gmdiode 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
xdcm cmdiode cmdiode 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
xds sdiode sdiode 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
xdl ldiode ldiode 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
cgm gmdiode 0 300f
ccm cmdiode 0 100f
cs sdiode 0 200f
cl ldiode 0 600f

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) i(vsupply) i(vsensegm) i(vsensecm) i(vsenses) i(vsensel) v(pdi) v(pdb) v(ibl)
tran 10p 300n 0 50p

* output currents before power-down
meas tran igm avg i(vsensegm) from=80n to=95n
meas tran icm avg i(vsensecm) from=80n to=95n
meas tran is avg i(vsenses) from=80n to=95n
meas tran il avg i(vsensel) from=80n to=95n
meas tran idd_avg avg i(vsupply) from=80n to=95n
let ibgm_ua = igm*1e6
let ibcm_ua = icm*1e6
let ibs_ua = is*1e6
let ibl_ua = il*1e6
let idd_ua = -idd_avg*1e6
echo "ibgm_ua = $&ibgm_ua"
echo "ibcm_ua = $&ibcm_ua"
echo "ibs_ua = $&ibs_ua"
echo "ibl_ua = $&ibl_ua"
echo "idd_ua = $&idd_ua"

* start-up, release to every output within 5 % of its settled current
let early = time lt 95n
let low_gm = i(vsensegm) lt 0.95*igm
let low_cm = i(vsensecm) lt 0.95*icm
let low_s = i(vsenses) lt 0.95*is
let low_l = i(vsensel) lt 0.95*il
let last_low = vecmax(time*early*((low_gm + low_cm + low_s + low_l) gt 0))
let startup_ns = (last_low - 5.1n)*1e9
echo "startup_ns = $&startup_ns"

* power-down rail edges
let half = v(vdd)[0]/2
meas tran pdi_fall when v(pdi)=$&half fall=1
let pdi_delay_ps = (pdi_fall - 5.1n)*1e12
echo "pdi_delay_ps = $&pdi_delay_ps"

* supply current over the last 100 ns of power-down
meas tran idd_pd avg i(vsupply) from=200n to=300n
let idd_pd_ua = -idd_pd*1e6
echo "idd_pd_ua = $&idd_pd_ua"
.endc
.end
