duty cycle, whole circuit from power-down release with the routed sequencer
.include benches/include/macro.sp
.include build/flow/wake_sequencer.spice
.param rfpeak=1m

* LO running, iref and pd released at 20 ns
vlop los_p 0 sin(0.8 0.25 2.44g)
vlon los_n 0 sin(0.8 -0.25 2.44g)
iref vdd iref pulse(0 {iref} 20n 200p 200p 10 20)
vpd pds 0 pulse({vdd} 0 20n 200p 200p 10 20)

* routed sequencer on the macro's supply, clocked at 40 MHz through 1 kOhm
vclk clks 0 pulse(0 {vdd} 5n 200p 200p 12.3n 25n)
rclk clks clk 1k
rpdseq pds pdseq 1k
xdut vdd 0 rfp rfn lop lon ifp ifn vcm iref pd fast mulnullmixer
xseq clk pdseq fasts ready vdd 0 wake_sequencer
cready ready 0 10f

* Take long steps with the trapezoidal rule, because the sequencer triples the cost of
* every step. In signoff sim at typ on 837d21a (extracted core, 4 to 7 runs on the 8 cores) 40 ps read
* 25.024 dB in 12.8 CPU-minutes, against 25.188 dB in 38.2 minutes at 10 ps with the same rule and
* 25.152 dB in 39.2 minutes at 10 ps with gear. Gear damps the LO at coarse steps (25.005 dB at 20 ps,
* 24.766 dB at 30 ps), and beyond 30 ps it took no fewer steps. KLU saved about 10 %.
* On 1ec6b4b the rule with 50 ps read 25.215 dB in 17529 steps against 25.216 dB in 20450 steps at
* 40 ps. Past 45 ps the rule's own error control sets the step (75 and 100 ps took 17655 and 17705
* steps), and this run, which signoff starts only after the rows ahead of it, set the length of CI.
* The control takes longer steps when it trusts its error estimate more: with trtol 10, 12 and 15
* and steps of at most 80 ps, the deck of the CI run of 6f21870, run by hand with ngspice beside one
* to six other runs on the 8 cores, read 25.085, 25.094 and 24.741 dB in 15024, 13798 and 11822
* steps, against 25.215 dB in 17529 steps with the default trtol (7) and 50 ps. Only trtol 15 also
* saved time (860 s against 1126 s for trtol 10 beside it; trtol 12 took 1054 s against 1031 s for
* the default beside it), so it is taken: the gain reads 0.47 dB low against a row 6.7 dB below,
* and conversion_gain, with 30 ps steps, holds the gain at every corner.
* The operating point, with pd high, comes from ngspice's transient fallback on 7ad4fa0 (signoff
* notes it): ngspice reports a singular matrix at an inner node of the filter's rhigh chain (rp18),
* and gmin and source stepping fail.
.option method=trap klu trtol=15
.control
save v(rfp) v(rfn) v(ifp) v(ifn) v(fast) v(ready)
tran 10p 800n 0 80p

* show that fast came from the sequencer and held through the IF window
meas tran fast_rise_s when v(fast)=0.6 rise=1
meas tran fast_min_v min v(fast) from=700n to=800n
meas tran ready_max_v max v(ready) from=700n to=800n
let fast_rise_ns = fast_rise_s * 1e9
print fast_rise_ns

let vin = v(rfp) - v(rfn)
let vout = v(ifp) - v(ifn)
wrdata duty.txt vin vout
.endc
.end
