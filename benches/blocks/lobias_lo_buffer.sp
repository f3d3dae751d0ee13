lo_buffer swing, current and power-down

* supplies and references
vsupply vdd 0 {vdd}
vbiassupply vddbias 0 {vdd}
vref vcm 0 {vcm}

* power-down from 0 to 5 ns and again from 100 ns, 200 ps edges
vpdi pdi 0 pwl(0 {vdd} 5n {vdd} 5.2n 0 100n 0 100.2n {vdd})
vpdb pdb 0 pwl(0 0 5n 0 5.2n {vdd} 100n {vdd} 100.2n 0)
ibias vddbias ibl pwl(0 0 5n 0 5.2n {iref} 100n {iref} 100.2n 0)

* LO at 2.44 GHz through 50 Ohm
vlop lopsrc 0 sin(0.8 0.25 2.44g)
vlon lonsrc 0 sin(0.8 0.25 2.44g 0 0 180)
rlop lopsrc lop 50
rlon lonsrc lon 50

xbuffer vdd 0 lop lon lobp lobn vcm ibl pdi pdb vlo vlo lo_buffer

* quad gate loads, two switches and wire per output
vquaddrain quaddrain 0 0.6
vquadsource quadsource 0 0.35
xqp1 quaddrain lobp quadsource 0 sg13_lv_nmos w=16u l=0.13u ng=8
xqp2 quaddrain lobp quadsource 0 sg13_lv_nmos w=16u l=0.13u ng=8
xqn1 quaddrain lobn quadsource 0 sg13_lv_nmos w=16u l=0.13u ng=8
xqn2 quaddrain lobn quadsource 0 sg13_lv_nmos w=16u l=0.13u ng=8
cwirep lobp 0 20f
cwiren lobn 0 20f

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(lobp) v(lobn) v(vlo) i(vsupply)
tran 2p 300n 0 5p

* measure ten LO periods before power-down
let period = 1/2.44e9
let t_start = 90n
let t_stop = t_start + 10*period
meas tran high_p max v(lobp) from=$&t_start to=$&t_stop
meas tran low_p min v(lobp) from=$&t_start to=$&t_stop
meas tran high_n max v(lobn) from=$&t_start to=$&t_stop
meas tran low_n min v(lobn) from=$&t_start to=$&t_stop
meas tran vlo_avg avg v(vlo) from=$&t_start to=$&t_stop
meas tran vlo_max max v(vlo) from=$&t_start to=$&t_stop
meas tran vlo_min min v(vlo) from=$&t_start to=$&t_stop
meas tran idd_avg avg i(vsupply) from=$&t_start to=$&t_stop
let lob_high_v = min(high_p, high_n)
let lob_low_v = max(low_p, low_n)
let lob_swing_v = lob_high_v - lob_low_v
let vlo_v = vlo_avg
let vlo_ripple_mv = (vlo_max - vlo_min)*1e3
let idd_ma = -idd_avg*1e3
echo "lob_high_v = $&lob_high_v"
echo "lob_low_v = $&lob_low_v"
echo "lob_swing_v = $&lob_swing_v"
echo "vlo_v = $&vlo_v"
echo "vlo_ripple_mv = $&vlo_ripple_mv"
echo "idd_ma = $&idd_ma"

* time for vlo to stay within 10 mV of its settled value after release
let outside = abs(v(vlo) - vlo_avg) gt 0.01
let early = time lt t_start
let vlo_settle_ns = (vecmax(time*outside*early) - 5.1n)*1e9
echo "vlo_settle_ns = $&vlo_settle_ns"

* supply current over the last 100 ns of power-down
meas tran idd_pd avg i(vsupply) from=200n to=300n
let idd_pd_ua = -idd_pd*1e6
echo "idd_pd_ua = $&idd_pd_ua"
.endc
.end
