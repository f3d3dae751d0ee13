lo_buffer rail loop stability

* supplies and references
vsupply vdd 0 {vdd}
vref vcm 0 {vcm}
ibias vdd ibl {iref}
vpdi pdi 0 0
vpdb pdb 0 {vdd}

* LO held in one phase through 50 Ohm
vlop lopsrc 0 1.05
vlon lonsrc 0 0.55
rlop lopsrc lop 50
rlon lonsrc lon 50

xbuffer vdd 0 lop lon lobp lobn vcm ibl pdi pdb vlo vlofb lo_buffer

* quad gate loads, two switches and wire per output
vquaddrain quaddrain 0 0.6
vquadsource quadsource 0 0.35
xqp1 quaddrain lobp quadsource 0 sg13_lv_nmos w=16u l=0.13u ng=8
xqp2 quaddrain lobp quadsource 0 sg13_lv_nmos w=16u l=0.13u ng=8
xqn1 quaddrain lobn quadsource 0 sg13_lv_nmos w=16u l=0.13u ng=8
xqn2 quaddrain lobn quadsource 0 sg13_lv_nmos w=16u l=0.13u ng=8
cwirep lobp 0 20f
cwiren lobn 0 20f

* break the loop at the vlo to vlofb join
vprobe vlofb vlo dc 0 ac 0
iprobe 0 vlo dc 0 ac 0

.control
set num_threads=1
save v(vlo) v(vlofb) i(vprobe) i(vsupply)

* check the operating point
op
let vlo_v = v(vlo)
let idd_ma = -i(vsupply)*1e3
echo "vlo_v = $&vlo_v"
echo "idd_ma = $&idd_ma"

* inject voltage, then current, and combine the two (Middlebrook)
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 1k 10g
let tv = -v(vlo)/v(vlofb)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 10g
let ti = -(1 + ac2.i(vprobe))/ac2.i(vprobe)
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)

* find crossover and margin
let loopdb = db(loop)
let loopdeg = 180/pi*cph(loop)
meas ac crossover_hz when loopdb=0 fall=1
meas ac phase_cross find loopdeg at=crossover_hz
let pm_deg = 180 + phase_cross
let dc_gain_db = loopdb[0]
echo "dc_gain_db = $&dc_gain_db"
echo "crossover_hz = $&crossover_hz"
echo "pm_deg = $&pm_deg"
.endc
.end
