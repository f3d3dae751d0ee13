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

Counted in rising clock edges after pd falls, fast rises on edge N_BIAS + 2, falls on edge N_BIAS + N_FAST + 2, and ready rises on edge N_BIAS + N_FAST + N_GUARD + 2. The counts were chosen with the model in the wake testbench, which runs the LO as the mixer testbench does, because the macro wakes with the LO running. The quad's overlap then lowers the output resistance (2221 Ohm against 3782 Ohm held at slow_cold), so the offset loop gain falls from 43.3 to 25.4 and the fast time constant rises to 1.247 us at slow_cold, where the offset settles last (0.767 us at typ). N_BIAS = 8 (200 ns) covers the common-mode settling of 165 ns at worst and the model's bias lag of 71 ns. N_FAST = 224 (5.6 us) is 4.5 fast time constants at slow_cold. There the worst open-loop draw of the 30 mismatch draws (97.7 mV, planted as a 43.98 uA output offset current) is left 1.1 mV from its final value at READY, while 176 clocks, the count chosen with the LO held, left 2.78 mV. N_GUARD = 20 (0.5 us) is more than 10 time constants of the injection mirrors' gate-line filter, so the output has settled after fast falls. READY then comes 6.33 us after pd falls at every corner. The bypass ratio in the filter was not changed. These figures come from the wake testbench at 43daf9f (model with the sequencer, parameters from the extracted core and the schematic blocks), and the 176-clock figure from the same testbench before N_FAST was changed. The wake testbench now runs the model's baseband mode, in which the LO is averaged, from the same block runs; `make model-modes` compares it with the LO-running mode at every corner (`doc/model.md`).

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
| pdn.idd_ua at fast_hot | 1.278 uA | extracted core with the routed sequencer (N_FAST 224) on the kit's cell SPICE, other blocks schematic, in the CI run of the README's Results section |
| pdn.idd_ua at typ | 0.334 uA | the same run |
| wake.ready_us | 6.332 us at every corner | model with the sequencer in d_cosim, LO running, the same run |
| wake.offset_error_mv | 1.332 mV at slow_cold, 0.073 mV at typ, 0.018 mV at fast_hot, 0.034 mV at fast_hot_low | the same runs, worse polarity, worst open-loop draw of each corner planted as an output offset current |

Earlier, with N_FAST 176 and the core before the noise redesign, the same bench gave 1.208 uA at fast_hot and 0.254 uA at typ. Without the sequencer, the pdn testbench gave 0.764 uA at fast_hot and 0.216 uA at typ. With the clock gate alone, before the OR gate held the clock in power-down, it gave 1.888 uA at fast_hot and 0.698 uA at typ, because the clock gate's internal inverters toggled at 40 MHz.

## Wake-up on transistors

`make wake-transistors` runs the whole macro with its routed sequencer from the release of pd through READY (`benches/wake_transistors.sp`). mixer_core is extracted from its layout, the other blocks are schematics, and the sequencer is the routed netlist on the kit's standard-cell SPICE, clocked at 40 MHz through 1 kOhm. The LO runs from the start as in the mixer testbench, pd is released at 20 ns with the filter capacitor discharged, and the transient stops once ready is up. The two corners, typ and slow_cold, run side by side from `crossings/wake_transistors.toml`, which is kept out of `signoff/`, so CI never runs it.

Each corner runs with its own worst mismatch draw, chosen in the state the macro wakes in. The bench first runs `benches/wake_transistors_draws.sp` for seeds 1 to 30: the macro awake with the loop open and both sense inputs on one filter node, as a discharged filter leaves them, and the LO running for 50 ns. It takes the seed whose mean differential output over the last 24 LO periods is the largest in size. ngspice draws mismatch in the order in which it expands instances, so the macro is instantiated ahead of the sequencer. At typ, draw 7 of the held-LO open-loop deck (run by hand on 837d21a) read 35.93 and -62.99 mV alone and the same with the sequencer after the macro, but 10.73 and -0.60 mV with the sequencer ahead of it.

The READY time is taken from the pd release to the rising edge of ready, both at half the supply. The offset at READY is the mean differential output over the 20 LO periods before READY, and the offset error is its difference from the settled offset.

The same run gives two more figures:

| Figure | How it is read |
|---|---|
| fast_tau_us | the output, averaged over blocks of 8 LO periods from 100 ns after fast rises until it falls, fitted to a constant plus one exponential (the gate line and the bias have settled by then) |
| gain_db | conversion gain from a 1 mV RF tone at 2.45 GHz that starts when ready crosses half the supply: the 10 MHz IF at the output over the last IF period of the run against the 2.45 GHz tone at the Gm gates, as in the mixer testbench |

ready gates the tone through two current sources, each the Norton form of a source behind the macro's own 50 Ohm, so the offset before READY is read without it and the deck needs no counts. A node that integrates ready stops the run 120 ns after READY, and the IF window must start at least 10 ns after READY. The bench also prints fast_decay_mv and fast_fit_rms_uv (the fit's amplitude and residual), and fails when the fit finds no exponential.

### Settled offset

The slow time constant of the loop is 10 to 20 us, so the settled offset is not read from a long run. The loop is at rest where the mean output equals the filter voltage, because no current then flows through the filter resistors. The bench runs the awake macro for 200 ns with fast low and the LO running from a filter voltage set by `.ic` (`benches/wake_transistors_final.sp`), and reads the drive, which is the mean output less the filter voltage over the last 122 LO periods. The first run starts from a discharged filter, the second at the first drive divided by 26, and each later one at the secant root of the two runs with the smallest drive, until a drive is within 0.5 mV (at most five runs). The settled offset is that root. `tests/test_wake_transistors.py` checks the search on synthetic records of a linear loop and of a loop whose correction saturates, against the rest point of a long integration of the same loop.

Both the wake run and the filter runs take steps of at most 40 ps; the filter runs take the trapezoidal rule and the wake run gear (see Results). At typ, the settled offset of draw 7 from filter runs by hand on 837d21a was -0.664 mV with these steps and -0.657 mV with 10 ps steps and gear.

### Running

```
make wake-transistors
make wake-transistors WAKE_CORNERS=typ
make wake-transistors COUNTS="8 16 4"
```

The first command routes the sequencer with the product's counts through `make flow` and runs both corners. `WAKE_CORNERS` narrows the corners, here to typ. At commit 9555263 each corner took about 2 minutes for the 30 open-loop draws, 81 to 111 CPU-seconds for each filter run and 11183 (typ) and 13321 (slow_cold) CPU-seconds for the wake run, which stops 20 ns after READY at 6.336 us, so 1759 and 2096 CPU-seconds a microsecond (the two runs side by side; a CI run shared the machine from the last minute of typ's wake run until 8.5 minutes before the end of slow_cold's); the target took about 3 h 52 min in all, layout and flow included. The second routes a sequencer with the counts given (N_BIAS, N_FAST and N_GUARD, here into `build/wake_transistors/counts_8_16_4/`) and runs the same bench with it, which checks the whole chain in about 20 minutes (18.3 minutes at 601712d). Every run is kept under `build/wake_transistors/`, and the target exits with an error when a run fails or a figure misses its row.

### Results

The transistor figures come from the whole macro with the extracted core, the schematic blocks and the routed sequencer. The model figures come from `signoff sim signoff/mulnullmixer.toml wake` at the same corner, with the model's parameters extracted at that corner and the sequencer in d_cosim. The row limits are the specification's, 10 us to READY and 3 mV of offset error.

| Corner | Draw (open-loop offset, LO held in each phase) | Settled offset | READY, transistors | Offset at READY | Offset error at READY, transistors | READY, model | Offset error at READY, model |
|---|---|---|---|---|---|---|---|
| slow_cold | 23 (139.4 and -133.6 mV) | 0.0588 mV | 6.336 us | 0.1272 mV | 0.068 mV | 6.332 us | 1.332 mV |
| typ | 23 (126.6 and -121.9 mV) | 0.0579 mV | 6.336 us | 0.0352 mV | 0.023 mV | 6.332 us | 0.073 mV |

Both transistor rows are `make wake-transistors` at commit 9555263, the two corners side by side with gear at 40 ps for the wake run. That run still chose its draw by the held-LO offset and read neither the fast-phase decay nor the gain after READY. At both corners fast rose 0.236 us after the release and stayed high 5.6 us, as the counts set. The model columns are the wake bench in the CI run of the README's Results section. On transistors the error at READY is far below the model's, because the model plants the whole held-LO offset of the draw as a DC current, while on transistors the two phases of draw 23 nearly cancel once the LO runs (their mean is about 2.9 mV open loop at slow_cold and 2.4 mV at typ), so the loop has little to remove; the model's figure is a bound.

The bench with the running draw has not yet run through READY. `make wake-transistors WAKE_CORNERS=typ` at c452f84, on the core before the noise redesign of the sense path, chose draw 30 (42.76 mV open loop with the LO running, where draw 23 reads 1.29 mV and ranks 29th) and took a settled offset of about 1.94 mV from its filter runs. Its wake run was ended after about 6400 CPU-seconds, before READY, when the process that had started it ended, so fast_tau_us and gain_db have no figure yet (`signoff/pending`). The run needs about 3.3 hours of one core.

Before gear, the wake run took the trapezoidal rule. At slow_cold it reached READY at 6.336 us with 0.048 mV of offset error (d6a4089), but at typ it stopped at 2.005 us (d6a4089), and with xmu 0.49 at 2.055 us (0eda83f's deck), each time on a rising clock edge with ngspice's "timestep too small" at the branch of the vcm source (design failures, "Wake run on transistors stopped at typ").

The short check with `COUNTS="8 16 4"` ran at commit 601712d. With fast held for only 0.4 us the offset has not settled at READY, so its offset errors say nothing about the product and only show that every step runs.

| Corner | Worst draw (open-loop offset) | Settled offset | fast from release | READY | Offset at READY | Offset error | Wake run |
|---|---|---|---|---|---|---|---|
| typ | 30 (91.12 mV) | -0.361 mV | 0.2356 us | 0.7356 us | -4.75 mV | 4.39 mV | 709 s for 0.756 us |
| slow_cold | 25 (97.66 mV) | 2.121 mV | 0.2359 us | 0.7360 us | 33.58 mV | 31.46 mV | 677 s for 0.756 us |
