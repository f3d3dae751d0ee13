# Wake-up sequencer

The wake-up sequencer (`rtl/wake_sequencer.sv`) brings the macro back from power-down. After pd falls, its release passes through two flops. The sequencer then counts N_BIAS clocks for the bias and the output common mode, raises fast for exactly N_FAST clocks so that the offset filter settles with its resistors bypassed, lowers fast, waits N_GUARD clocks and raises ready. The clock is 40 MHz.

| Port | Direction | Function |
|---|---|---|
| clk | in | 40 MHz clock |
| pd | in | high is power-down; clears the sequencer at once |
| fast | out | high bypasses 95 % of the filter resistors |
| ready | out | high once the offset has settled |

| Parameter | Default | Meaning |
|---|---|---|
| N_BIAS | 8 | clocks from the synchroniser to the rising edge of fast |
| N_FAST | 224 | clocks for which fast is high |
| N_GUARD | 20 | clocks from the falling edge of fast to ready |

Counted in rising clock edges after pd falls, fast rises on edge N_BIAS + 2, falls on edge N_BIAS + N_FAST + 2, and ready rises on edge N_BIAS + N_FAST + N_GUARD + 2. The counts were chosen with the model in the wake testbench, which runs the LO as the mixer testbench does, because the macro wakes with the LO running. The quad's overlap then lowers the output resistance (2221 Ohm against 3782 Ohm held at slow_cold), so the offset loop gain falls from 43.3 to 25.4 and the fast time constant rises to 1.247 us at slow_cold, where the offset settles last (0.767 us at typ). N_BIAS = 8 (200 ns) covers the common-mode settling of 165 ns at worst and the model's bias lag of 71 ns. N_FAST = 224 (5.6 us) is 4.5 fast time constants at slow_cold. There the worst open-loop draw of the 30 mismatch draws (97.7 mV, planted as a 43.98 uA output offset current) is left 1.1 mV from its final value at READY, while 176 clocks, the count chosen with the LO held, left 2.78 mV. N_GUARD = 20 (0.5 us) is more than 10 time constants of the injection mirrors' gate-line filter, so the output has settled after fast falls. READY then comes 6.33 us after pd falls at every corner. The bypass ratio in the filter was not changed. These figures come from the wake testbench at 43daf9f (model with the sequencer, parameters from the extracted core and the schematic blocks), and the 176-clock figure from the same testbench before N_FAST was changed.

## Power-down and clock gating

pd clears the synchroniser, the counter, fast and ready asynchronously, so the outputs fall even with the clock stopped. An OR gate holds the clock high while pd is high, ahead of a latch-based clock gate (the kit's sg13g2_lgcp_1 under the define SG13G2_CELLS, a latch and an AND gate otherwise) whose enable is low once ready is up. In power-down, then, no flop is clocked and not even the clock gate's own inverters toggle. After ready, only the clock gate's inverters do.

Because the clock is held high rather than low, the first gated edge after pd falls is always a clock edge. When pd rises with the clock low, the OR gate makes one extra edge, which reaches flops that pd is clearing at that moment. A pd release close to a clock edge meets only the first synchroniser flop with a data input that differs from its output, and the second flop resolves it. Every other flop holds its state until the synchroniser output rises, so pd is a false path in the constraints.

## Verification

You run the Icarus testbenches with `make logic`. They are also the sequencer and reset benches of the sign-off.

| Bench | What it checks | Figure |
|---|---|---|
| `benches/logic/wake_sequencer_tb.sv` | every output against a reference that counts clock edges since pd fell, sampled each nanosecond; 10 ns pd pulses during the bias count, before ready and after ready; pd during fast; the clock stopped high during fast; pd with the clock stopped low; no gated clock edge while pd is high, apart from the one at the moment pd rises | sequencer.errors |
| `benches/logic/wake_sequencer_reset_tb.sv` | from unknown clock, pd and flop states, every X or Z on fast or ready once pd is asserted, through power-down, a whole sequence and a second power-down | reset.unknown_outputs |

`make logic-gates` runs both benches on the routed netlist with the kit's Verilog cell models (define GATE_LEVEL, default counts only). The planted fault `tests/faults/async_clear_lost.patch` drops the asynchronous clear of the output flops, and the sequencer bench must then report errors.

## Physical flow

`flow/run.py` runs the stock ORFS flow for ihp-sg13g2 (`flow/config.mk`, `flow/constraint.sdc`) in a clean folder, then times the routed design with its extracted parasitics at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate. It prints the worst setup and hold slack over both corners and one violation count, the sum of:

- detailed-route DRC errors (the route metrics, checked against the DRC report),
- nets with antenna violations (check_antennas on the final design),
- max slew, max capacitance and max fanout violators at both corners.

Unrouted nets stop the flow itself, so the bench then fails. The KLayout DRC of the GDS is not run.

`make flow` runs the same script in `build/flow/work`, copies the routed netlist to `build/flow/wake_sequencer.v`, and converts it with `tools/netlist_spice.py` into `build/flow/wake_sequencer.spice`, a subcircuit (ports clk pd fast ready vdd vss) on the kit's standard-cell SPICE. The pdn testbench includes it, so the power-down current counts the sequencer with its clock running. signoff supplies the standard-cell subcircuits that the netlist uses, once, so the generated file does not include the cell library.

The die is 130 by 130 um with a 95 um core, because the platform's power grid needs that width for its TopMetal2 straps. The cells take 956 um2.

## Results

| Figure | Value | Source and run |
|---|---|---|
| sequencer.errors | 0 | RTL in Icarus with N_FAST 224, `make logic` at 1567e0d, about 2 s |
| reset.unknown_outputs | 0 | RTL in Icarus with N_FAST 224, `make logic` at 1567e0d, about 2 s |
| both benches on the routed netlist | 0 and 0 | kit cell models in Icarus, `make logic-gates` at 1567e0d |
| flow.setup_slack_ns | 18.76 ns | routed and extracted, `signoff sim ... flow --corner typ` at 1567e0d, 1.4 minutes |
| flow.hold_slack_ns | 0.1243 ns | routed and extracted, the same run |
| flow.violations | 0 | routed, the same run |
| pdn.idd_ua at fast_hot | 1.208 uA | schematic macro with the routed sequencer (N_FAST 176) on the kit's cell SPICE, `signoff sim ... pdn --corner fast_hot`, 10.5 minutes |
| pdn.idd_ua at typ | 0.254 uA | the same at typ, 9.8 minutes |
| wake.ready_us | 6.332 us at every corner | model with the sequencer in d_cosim, LO running, `signoff sim ... wake` at 43daf9f |
| wake.offset_error_mv | 1.135 mV at slow_cold, 0.065 mV at typ, 0.014 mV at fast_hot, 0.018 mV at fast_hot_low | the same runs, worse polarity, worst open-loop draw of each corner planted as an output offset current |

Without the sequencer, the pdn testbench gave 0.764 uA at fast_hot and 0.216 uA at typ. With the clock gate alone, before the OR gate held the clock in power-down, it gave 1.888 uA at fast_hot and 0.698 uA at typ, because the clock gate's internal inverters toggled at 40 MHz.
