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

* The mean is taken over the last two clock periods, 125 to 175 ns after pd rises. With pd at 50 ns
* and a 300 ns run, fast_hot (the worst corner) read 1.2246 uA over that span and 1.2248 uA over the
* last 100 ns; this 200 ns run read 1.2233 uA. At slow_cold the leakage is still falling there
* (0.165 uA over that span of the 300 ns run, 0.150 uA over its last 100 ns), so the figure there
* is an upper bound.
* Take at most 40 ps steps with the trapezoidal rule: at fast_hot on 7ad4fa0 they read 1.2779 uA in
* 4.0 minutes against 1.2778 uA with 20 ps and gear (about 8 minutes) and 1.2816 uA with 40 ps and
* gear. Earlier, with gear, 10 ps read 1.2248 and 20 ps 1.2246 uA at fast_hot, 50 ps 1.2369 uA.
* Start the operating point from fast low and the outputs and filter nodes at vcm, written as 0.6 V
* (vcm at every corner), because with {vcm} in the nodeset gmin stepping failed at slow_cold again.
* Without nodesets, gmin stepping failed at the cold ss corners: slow_cold converged only by source
* stepping, and ss, 1.32 V, -40 C with bcs passives (a crossing) not at all. With them, the operating
* point converged by gmin stepping at the four corners and all eight crossings, with the same supply
* current.
.nodeset v(fasts)=0 v(fast)=0 v(ifp)=0.6 v(ifn)=0.6 v(xdut.fp)=0.6 v(xdut.fn)=0.6

* solve with KLU
* On one drawing of the core the default solver found no operating point at slow_cold, while the
* same extracted netlist with its device lines in another order converged to the same outputs.
* KLU converged in both orders.
.option method=trap klu
.control
set num_threads=1
save i(vsup)
tran 10p 200n 0 40p
let isup = i(vsup)
wrdata pdn.txt isup
.endc
.end
