wake_transistors wake from power-down, whole macro on transistors with the routed sequencer, LO running
.include benches/include/macro.sp
.include build/flow/wake_sequencer.spice
.param rfpeak=0

* LO running from the start, iref and pd released at 20 ns
vlop los_p 0 sin(0.8 0.25 2.44g)
vlon los_n 0 sin(0.8 -0.25 2.44g)
iref vdd iref pulse(0 {iref} 20n 200p 200p 10 20)
vpd pds 0 pulse({vdd} 0 20n 200p 200p 10 20)

* routed sequencer on the macro's supply, clocked at 40 MHz through 1 kOhm
vclk clks 0 pulse(0 {vdd} 5n 200p 200p 12.3n 25n)
rclk clks clk 1k
rpdseq pds pdseq 1k

* Instantiate the macro ahead of the sequencer. ngspice draws mismatch in the order of expansion, so
* the macro then takes the same draw as in the open-loop offset deck of the same seed.
xdut vdd 0 rfp rfn lop lon ifp ifn vcm iref pd fast mulnullmixer
xseq clk pdseq fasts ready vdd 0 wake_sequencer
cready ready 0 10f

* Steps of at most 40 ps. The trapezoidal rule was taken first, as in the filter runs of the settled
* offset, so that both would see the same LO.
* At typ on d6a4089 the pure rule stopped at 2.005 us, on a clock edge, with "timestep too small"
* at the vcm source's branch. xmu 0.49, which mixes a little backward Euler into the rule, stopped the
* same way at 2.055 us, also on a clock edge. slow_cold ran through READY with the pure rule.
* Gear at 40 ps, run by hand from the same typ deck, went through READY (9942 CPU-seconds), so the
* wake run takes gear; the filter runs of the settled offset keep the trapezoidal rule.
.option method=gear klu
.control
save v(ifp) v(ifn) v(xdut.fp) v(xdut.fn) v(pd) v(fast) v(ready)

* Stop once ready is up: 0.9 V lies above half the highest supply and below the lowest.
stop when v(ready) > 0.9
tran 10p 12u 0 40p
let out = v(ifp) - v(ifn)
let filter = v(xdut.fp) - v(xdut.fn)
wrdata wake_transistors.txt out filter v(pd) v(fast) v(ready)
.endc
.end
