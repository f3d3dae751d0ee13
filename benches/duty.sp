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

* start the power-down operating point from the outputs and filter nodes at vcm, bias lines low
* The values are written as numbers (0.6 V is vcm at every corner). KLU found no operating point in
* power-down and left it to ngspice's transient fallback, so the default solver is used.
.nodeset v(ifp)=0.6 v(ifn)=0.6 v(xdut.fp)=0.6 v(xdut.fn)=0.6 v(xdut.cm)=0.6 v(xdut.tailp)=0 v(xdut.tailn)=0
+ v(xdut.xopen.ibgm)=0 v(xdut.xopen.ibcm)=0 v(xdut.xopen.ibs)=0 v(xdut.xopen.ibl)=0 v(xdut.xopen.ibq)=0
+ v(xdut.xopen.ibt)=0 v(xdut.xopen.lobp)=0 v(xdut.xopen.lobn)=0 v(xdut.rep)=0 v(xdut.xopen.pdb)=0

* Take long steps with the trapezoidal rule and a loose trtol, because the sequencer doubles the cost
* of each step. The gain reads about half a dB low against 40 ps steps with the default trtol, and
* conversion_gain holds the gain at every corner with finer steps.
.option method=trap trtol=15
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
