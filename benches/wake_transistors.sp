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

* RF tone of 1 mV at 2.45 GHz from READY on, for the gain after READY
* Each current source is the Norton form of a source behind the macro's own 50 Ohm, and ready
* gates it from half the supply up, so the offset before READY is read without a tone, and the deck
* needs no counts.
.param tonepeak=1m
bgate gate 0 v = min(1, max(0, (v(ready) - {0.5 * vdd}) / {0.4 * vdd}))
btonep 0 rfc_p i = {tonepeak / 50} * v(gate) * sin(6.283185307179586 * 2.45e9 * time)
btonen 0 rfc_n i = {-tonepeak / 50} * v(gate) * sin(6.283185307179586 * 2.45e9 * time)

* time since READY, 1 V per us, to stop the run 120 ns after it
btimer 0 timer i = 1e6 * v(gate)
ctimer timer 0 1
rtimer timer 0 1t

* Take gear at steps of at most 40 ps. The trapezoidal rule stops at typ on a clock edge with
* "timestep too small" at the vcm source (design failures, "Wake run on transistors stopped at typ").
.option method=gear klu
.control
set num_threads=1
save v(ifp) v(ifn) v(xdut.fp) v(xdut.fn) v(pd) v(fast) v(ready) v(rfp) v(rfn)

* stop one IF period and 20 ns after READY
stop when v(timer) > 0.12
tran 10p 12u 0 40p
let out = v(ifp) - v(ifn)
let filter = v(xdut.fp) - v(xdut.fn)
let gates = v(rfp) - v(rfn)
wrdata wake_transistors.txt out filter v(pd) v(fast) v(ready) gates
.endc
.end
