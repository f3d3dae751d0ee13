pdn power-down current entered from operation, LO running, sequencer clocked
.include benches/include/macro.sp
.include build/flow/wake_sequencer.spice
.param rfpeak=0

* LO running from the operating point, iref and pd switched at 25 ns
vlop los_p 0 sin(0.8 0.25 2.44g)
vlon los_n 0 sin(0.8 -0.25 2.44g)
iref vdd iref pulse({iref} 0 25n 200p 200p 10 20)
vpd pds 0 pulse(0 {vdd} 25n 200p 200p 10 20)

* routed sequencer on the macro's supply, clocked at 40 MHz through 1 kOhm
vclk clks 0 pulse(0 {vdd} 5n 200p 200p 12.3n 25n)
rclk clks clk 1k
rpdseq pds pdseq 1k
xseq clk pdseq fasts ready vdd 0 wake_sequencer
cready ready 0 10f

xdut vdd 0 rfp rfn lop lon ifp ifn vcm iref pd fast mulnullmixer

* start the operating point from fast low and the outputs and filter nodes at vcm
* The values are written as numbers (0.6 V is vcm at every corner), because with {vcm} gmin stepping
* failed at slow_cold.
.nodeset v(fasts)=0 v(fast)=0 v(ifp)=0.6 v(ifn)=0.6 v(xdut.fp)=0.6 v(xdut.fn)=0.6

* The mean is taken over the last two clock periods, 125 to 175 ns after pd rises. At slow_cold the
* leakage is still falling there, so the figure at that corner is an upper bound.
* KLU, because the default solver found no operating point at slow_cold on one drawing of the core.
* A loose trtol lets the error control take longer steps, and the mean current hardly moves with it.
.option method=trap klu trtol=15
.control
set num_threads=1
save i(vsup)
tran 10p 200n 0 80p
let isup = i(vsup)
wrdata pdn.txt isup
.endc
.end
