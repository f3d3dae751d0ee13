# mulnullmixer

mulnullmixer is a hard macro for the receive path of a duty-cycled 2.4 GHz FMCW radar on IHP SG13G2, built from sg13_lv devices on 1.2 V (1.08 to 1.32 V, -40 to 85 C). It is a double-balanced Gilbert down-converter whose differential output offset is nulled by a feedback loop: an rhigh and cap_cmim low-pass senses the IF output, and a sense pair with PMOS mirrors injects a correcting current into the outputs. The macro powers down between chirp frames, and a small wake-up sequencer brings it back, bypassing most of the filter resistance while the offset settles, before it raises ready.

```
 lop/lon ---> lo_buffer (CML from vdd, level shift to the quad gates, servo from a quad+Gm replica) ---> quad gates
                                                                      |
 rfp/rfn -(1 pF)-> gm_quad (M1/M2 Gm, M3-M6 quad) --------------------+--> ifp/ifn
                   load_cmfb (P1/P2 + rppd RL, CMFB to vcm) ----------+       |
                   offset_sense (M10/M11, P7/P8 -> P5/P6) <-- fp/fn --+-- offset_filter
                                                                       (rhigh, cap_cmim, fast bypass)
 iref, pd --> bias (mirrors, power-down rails pdi/pdb) --> every block
 clk, pd ---> wake_sequencer (SystemVerilog) --> fast, ready
```

The core (gm_quad, load_cmfb and offset_sense, as the one cell mixer_core) is drawn by `layout/mixer_core.py` and extracted in every sign-off run. The low-pass filter, the LO buffer and the bias stay schematic. `model/mulnullmixer.va` is a continuous Verilog-A model of the macro, whose parameters are taken from block simulations at each corner, and `rtl/wake_sequencer.sv` is the sequencer, which goes through the kit's OpenROAD flow. `doc/datasheet.md` is generated from a sign-off run by `make datasheet`.

![mixer_core layout](doc/mixer_core_layout.png)

## Results

Figures from `signoff run` in a CI run by hand (`.ci/run`, empty HOME, on a clean clone of commit 84ae221 beside the shared folder, 8 cores, nothing else running) which took 24.7 minutes against the aim of 30; signoff's own specification rows took 22.2 minutes of it. The same CI run on a clean clone of 9555263, which shared the machine with `make wake-transistors` for its whole length, gave the same figures and plots (doc/datasheet.md generated from both runs differs only in its commit and time) in 28.4 minutes; doc/datasheet.md is generated from that run. Transistor rows are judged with mixer_core extracted from its layout (capacitance only) and the other blocks as schematics with estimated wire loads. signoff's own table says "on the schematic" for every row of a models configuration; the core in these runs is the extracted one. signoff/mixer_core.toml ended SIGNOFF PASS (DRC, LVS, extraction and conversion_gain at four corners, the layout fault caught) and signoff/mulnullmixer.toml ended SIGNOFF OPEN: every row passed, and the only open item is the reversed-injection fault aimed at hp_corner. `doc/datasheet.md` gives every row at every corner from the same run.

| Row | Figure | Limit | Worst | At | From |
|---|---|---|---|---|---|
| conversion_gain | mixer.gain_db | >= 18 dB | 22.81 dB | fast_hot_low | extracted core, steps of at most 30 ps (0.055 dB below 20 ps) |
| function_typ | duty.gain_db | >= 18 dB | 24.74 dB | typ, from pd release with the routed sequencer | extracted core, sequencer on the kit's cell SPICE, trtol 15 (0.47 dB below the default step control) |
| residual_offset | offset.offset_mv | <= 5 mV | 3.18 mV | fast_hot_low, sample 23 of 30 at each of four corners | extracted core |
| hp_corner | hpf.corner_khz | <= 50 kHz | 30.7 kHz | fast_hot | extracted core |
| supply_current | idd.idd_ma | <= 6 mA | 4.44 mA | typ | extracted core |
| pd_current | pdn.idd_ua | <= 2 uA | 1.28 uA | fast_hot | extracted core, routed sequencer on the kit's cell SPICE |
| cm_settle | cmwake.settle_ns | <= 200 ns | 171.3 ns | slow_cold | extracted core |
| cmfb_stability | cmfb_loop.pm_deg | >= 45 deg | 58.3 deg | slow_cold | extracted core |
| offset_loop_stability | offset_loop.pm_deg | >= 45 deg | 81.9 deg | fast_hot | extracted core |
| lo_rail_stability (quad gate servo) | lo_rail.pm_deg | >= 45 deg | 65.0 deg | fast_hot | extracted core |
| model_gain | model.gain_error_db | <= 1 dB | 0.118 dB | typ | model from block runs against the extracted core |
| wake_ready | wake.ready_us | <= 10 us | 6.332 us | every corner | model with the sequencer in d_cosim, LO running |
| wake_settled | wake.offset_error_mv | <= 3 mV | 1.332 mV | slow_cold | model with the sequencer in d_cosim, LO running |
| sequencer_bench | sequencer.errors | 0 | 0 | | RTL in Icarus |
| sequencer_reset | reset.unknown_outputs | 0 | 0 | | RTL in Icarus |
| flow_setup | flow.setup_slack_ns | >= 0 ns | 18.76 ns | slow and fast Liberty, 5 % derate | routed and extracted sequencer |
| flow_hold | flow.hold_slack_ns | >= 0 ns | 0.124 ns | slow and fast Liberty, 5 % derate | routed and extracted sequencer |
| flow_violations | flow.violations | 0 | 0 | | routed sequencer |
| headroom (own row) | headroom.margin_mv | >= 50 mV | 55.1 mV | fast_hot_low | extracted core |
| bypass_step (own row) | bypass.step_uv | <= 50 uV | 1.05 uV | typ, sample 27 of 30 | extracted core |
| input_p1db (stretch) | p1db.ip1db_dbm | >= -25 dBm | -23.45 dBm | typ | extracted core |
| noise_figure (stretch) | noise.nf_dsb_db | <= 14 dB | 12.54 dB | fast_hot_low | extracted core, .noise estimate |

The residual offset is the worst of 30 mismatch draws at each corner; their root mean square was 1.24 to 1.33 mV over the four corners at commit c9e282b, whose core is the one drawn now (design failures, "Noise figure over the stretch row"), so the worst draw lies about 2.4 sigma out. The transistor wake-up of the whole macro with its routed sequencer (`make wake-transistors`, outside CI) is recorded in `doc/wake_sequencer.md`: at commit 9555263 it reached READY at 6.336 us at both corners, with 0.023 mV of offset error at typ and 0.068 mV at slow_cold (schematic blocks, extracted core).

signoff draws the same 30 seeds at every corner, so the residual offset is the worst of 30 mismatch draws seen at each of four corners. With the core as a schematic and its wire estimates (`make schematic-gain CORNER=fast_hot_low`) the conversion gain at fast_hot_low was 21.95 dB in `signoff sim` at commit ce9245c, and over 30 mismatch samples on the schematic (`make gain-spread`, at commit 6e06f64, recorded in `doc/crossings.md`) it ranged from 21.66 to 22.20 dB (mean 21.92, sigma 0.14 dB). The mixer testbench also prints the Gm drain minimum with the LO running (0.160 V at slow_cold in the CI run above, against M1's vdsat of 0.11 V).

The noise figure is an estimate from `.noise` with the LO held, because ngspice has no periodic noise analysis. It refers the held-LO output noise at 10 MHz to the Gm gates, less the share of the two 50 Ohm source resistors, compares it with the source noise that reaches the gates at 2.45 GHz, taken at 290 K, and adds pi^2/8 for the switching quad.

The offset_loop testbench breaks the loop at the sense inputs for the differential signal at DC as well as in `.ac`, while the sense inputs follow the filter outputs' common mode, so its operating point is the balance of the symmetric circuit and converges by gmin or source stepping at every corner, also under the reversed-injection fault (see `doc/failures.md`).

## Noise

The noise testbench (`benches/noise.sp`, `python3 -m mixmeas noise`) prints the noise figure estimate and the five largest groups of devices behind it, as shares of the circuit's own output noise power at 10 MHz and as densities referred to the Gm gates. ngspice's noise summary gives the output noise of every generator. The testbench reads the deck as it was run, expands every subcircuit, and puts each device into a group by the nets it connects to, named from the ports of mixer_core and the core's own nets, so the schematic and the extracted core (whose devices are renumbered) give the same groups.

| Group | Devices |
|---|---|
| Gm pair M1/M2 and gate bias | gate on rfp or rfn, the replica diode on ibgm, the gate-bias rppd |
| quad M3-M6 | gate on lobp or lobn |
| loads P1/P2 | PMOS on an output with its gate on the CMFB output |
| injection mirrors P5/P6 | PMOS on an output with its gate on the filtered gate line |
| sense path | M10/M11, their tail, P7/P8, the gate-line resistors and capacitors, the neutralising caps |
| load resistors RL | rppd between the outputs and the centre tap |
| CMFB amplifier | the rest of load_cmfb |
| LO buffer, bias, offset filter | their own blocks |

The groups must add up to ngspice's total output noise within 0.1 %, or the testbench fails, and a generator that belongs to no device of the netlist fails it too. The RF source resistors are shown apart and left out of the shares.

Largest contributors on the extracted core at commit c9e282b (`signoff sim signoff/mulnullmixer.toml noise --corner CORNER`):

| Group | typ share | typ at the gates | fast_hot share | fast_hot at the gates |
|---|---|---|---|---|
| Gm pair M1/M2 and gate bias | 37.3 % | 1.40 nV/rtHz | 36.4 % | 1.56 nV/rtHz |
| sense path | 29.9 % | 1.25 nV/rtHz | 30.1 % | 1.42 nV/rtHz |
| injection mirrors P5/P6 | 17.1 % | 0.95 nV/rtHz | 17.3 % | 1.08 nV/rtHz |
| loads P1/P2 | 15.0 % | 0.89 nV/rtHz | 15.4 % | 1.01 nV/rtHz |
| quad M3-M6 | 0.4 % | 0.15 nV/rtHz | 0.5 % | 0.18 nV/rtHz |
| noise figure estimate | 11.48 dB | | 12.45 dB | |

The same runs gave 10.39 dB at slow_cold and 12.54 dB at fast_hot_low, and the CI run of the Results section gave the same four figures, and the same shares at typ and fast_hot to the digits shown. Before the injection gate line was changed (commit 837d21a) the sense path made 64 % of the noise at typ, the gate-line resistors alone 38 %, and the estimate was 14.22 dB at typ and 15.51 dB at fast_hot. The section "Noise figure over the stretch row" of the design failures describes the change.

## Model

`model/mulnullmixer.va` has the macro's ports, so a testbench can hold the model or the transistors. The Gm current is gm1 times the differential RF (plus an input offset vos) times a smooth commutation function of the LO, normalised to exactly 1 with the LO held, so the running gain follows (2/pi) * gm1 * eta * |Z_run|, where Z_run is the impedance of one output with the LO running. Each output has R_out to vcm and c_out. An LO-windowed shunt between the outputs stands for the quad's overlap. It turns R_out into R_run at DC, and a second part of it, behind a lag with a 1 MHz corner, gives the output the admittance that the transistors show at 10 MHz with the LO running, whose conductance is lower than at DC. An output offset current i_offset stands for a mismatch that stays at DC when the LO runs. The offset loop is the filter's integrator (R per side, C_d, the sense transconductance g_sense, the bypass ratio set by fast, and a charge c_kick * d v(fast)/dt when fast moves), pd ties the filter nodes to vcm, and the bias starts as a first-order lag. The loop gain is therefore T = g_sense * R_out with the LO held and g_sense * R_run with it running. The model has no events, so OpenVAF compiles it correctly.

The `model` testbench (`python3 -m mixmeas model`) takes every parameter from block simulations of the extracted core and the schematic blocks at its corner. None of these decks passes an RF tone or an RF `.ac` through the Gm pair into the loads.

| Deck | LO | Parameters |
|---|---|---|
| `benches/model_open.sp` | held | gm1 from an `.ac` of the Gm drain currents against the Gm gate voltage at 2.45 GHz, with both drains held at AC by 1 F; R_out from a differential test current on the outputs; g_sense from the sense inputs with the loop open; the filter's pole, resistance and bypass ratio from the filter alone; vos from the held output offset |
| `benches/model_quad.sp` | running | eta, the 40 MHz current into the outputs, held at vcm, over (2/pi) times a 2.48 GHz test current into the Gm drains, with the Gm gates held at AC |
| `benches/model_load.sp` | running, no RF | R_run and the impedance at 10 MHz of one output, from a DC and a 10 MHz test current on the outputs with the loop open |
| `benches/model_startup.sp` | held, no RF | the bias start-up lag and the supply current from a pd release, and the bypass charge from a falling fast edge |

The Gm gates are held in the quad deck because the tail's RF voltage would otherwise return through Cgd and the bench source to the gates, and M1/M2 would subtract a current of their own. In the mixer bench that voltage is part of the gate voltage that the gain is read against. The testbench then runs the model in the mixer and hpf testbenches, and the transistors in the same two testbenches, and prints model_gain_db, gain_db, gain_error_db and both high-pass corners. The transistor runs are compared only, and no figure of them is an input of the model. `make model-check` runs the same bench at typ.

| Corner | Model gain | Transistors | gain_error_db | Model corner | Transistors' corner | gm1 | eta | R_out | R_run | T held, running |
|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold | 27.21 dB | 27.19 dB | 0.017 dB | 15.04 kHz | 15.01 kHz | 18.34 mS | 0.831 | 4.09 kOhm | 2.33 kOhm | 46.6, 26.5 |
| typ | 25.24 dB | 25.36 dB | 0.118 dB | 21.08 kHz | 20.90 kHz | 17.57 mS | 0.820 | 3.88 kOhm | 1.99 kOhm | 40.7, 20.9 |
| fast_hot | 23.68 dB | 23.78 dB | 0.100 dB | 31.08 kHz | 30.66 kHz | 16.97 mS | 0.805 | 3.60 kOhm | 1.77 kOhm | 35.4, 17.4 |
| fast_hot_low | 22.78 dB | 22.81 dB | 0.025 dB | 26.26 kHz | 25.76 kHz | 16.12 mS | 0.794 | 3.28 kOhm | 1.72 kOhm | 29.7, 15.6 |

The rows come from the model bench in the CI run of the Results section (model from block runs of the extracted core and the schematic blocks, against the same netlists). Each corner took 5.7 to 6.8 minutes of wall time beside seven other runs, most of it in the transistor mixer run and the load deck. The model's and the transistors' mixer runs both take the mixer bench's steps of at most 30 ps; in the CI run of 6f21870, with 20 ps, the errors were 0.043, 0.116, 0.134 and 0.067 dB in the same order. On the core before the noise redesign (commits 1567e0d and 43daf9f) the error was 0.011 to 0.048 dB.

## Wake-up

After pd falls, `rtl/wake_sequencer.sv` releases pd through two flops, counts N_BIAS clocks, holds fast high for N_FAST clocks, waits N_GUARD clocks and raises ready. pd clears the counter, fast and ready asynchronously, and an OR gate holds the clock high ahead of the clock gate in power-down, so no flop toggles there. `doc/wake_sequencer.md` describes the logic, its testbenches and its flow.

| Count | Clocks at 40 MHz | Reason |
|---|---|---|
| N_BIAS | 8 (200 ns) | covers the output common-mode settling (171 ns at slow_cold) and the bias start-up lag (72 ns at slow_cold) |
| N_FAST | 224 (5.6 us) | 4.7 fast time constants at slow_cold with the LO running (1.195 us, T = 26.5), where the offset settles last; the worst open-loop draw there, planted as an output current, is left 1.33 mV from its final value at READY in the model; with 176 clocks (4.4 us, 3.7 time constants) the exponential tail would be e^(1.2/1.195), 2.7 times, larger (an estimate, not a run) |
| N_GUARD | 20 (0.5 us) | more than 10 time constants of the injection mirrors' gate-line filter after fast falls |

The `wake` testbench runs the model and the sequencer in Icarus through ngspice's d_cosim in the state the macro wakes in: the LO running as in the mixer bench (2.44 GHz, 0.25 V peak, 0.8 V common mode, 50 Ohm), from a discharged filter capacitor. Its parameters come from the same block simulations as the model bench at the corner, less the quad deck, because with no RF the LO function only chops vos. The offset is planted as an output offset current of each polarity, which a running LO leaves at DC. Its size comes from the worst open-loop output offset of the 30 mismatch draws at the corner (`benches/open_offset.sp`, loop open, LO held in each phase), divided by R_run. The Gm pair's share of a draw's offset moves to the LO frequency with the LO running, so what stays at DC is a current of at most the offset over R_out, and R_run, the smaller resistance, gives the larger current. The bench prints open_offset_mv and planted_current_ua with T and the fast time constant. The settled offset comes from the same model with fast held high and the LO running, averaged over the last 100 LO periods of an 8 us run, and the offset at READY is averaged over 10 LO periods around it. `make wake` runs it at typ and draws `doc/wake.png`.

| Corner | ready_us | offset_error_mv | open_offset_mv (seed) | Planted current | T running | Fast time constant |
|---|---|---|---|---|---|---|
| slow_cold | 6.332 us | 1.332 mV | 139.4 mV (23) | 59.88 uA | 26.55 | 1.195 us |
| typ | 6.332 us | 0.07274 mV | 126.6 mV (23) | 63.48 uA | 20.93 | 0.748 us |
| fast_hot | 6.332 us | 0.01759 mV | 113.2 mV (23) | 64.04 uA | 17.39 | 0.515 us |
| fast_hot_low | 6.332 us | 0.03356 mV | 97.26 mV (23) | 56.67 uA | 15.59 | 0.588 us |

The rows come from the wake bench in the CI run of the Results section (model with the sequencer in d_cosim, parameters from the extracted core and the schematic blocks at each corner); in that run each corner took 6.8 to 9.3 minutes of wall time beside seven other runs. The offset error is that of the worse polarity. The figures before the core was redrawn for noise (commit 43daf9f: 1.135 mV at slow_cold with draw 25 at 97.66 mV) are in the history. The model's settled offset at slow_cold with the LO running was within 3 uV of its DC value I * R_run / (1 + g_sense * R_run) on that earlier core, and a largest time step of 5 ps instead of 20 ps moved it by 2 uV, so the model's DC behaviour does not follow the time step.

The 139.4 mV of draw 23 at slow_cold is the open-loop offset with the LO held in one phase; in the other phase the same draw reads -133.6 mV (`make wake-transistors` at 9555263). With the LO running the two halves alternate at 2.44 GHz and only their mean, about 2.9 mV, stays at DC, so the planted current, which takes the whole 139.4 mV as DC, bounds the transistors from above by a wide margin: the whole macro on transistors left 0.068 mV at READY where the model leaves 1.33 mV.

![wake-up](doc/wake.png)

## Planted faults

| Fault | Slip | Caught by |
|---|---|---|
| `tests/faults/quad_drain_swap.patch` | one quad drain of the drawn core strapped to the wrong output | LVS of signoff/mixer_core.toml, caught in the CI run of the Results section |
| `tests/faults/reversed_injection.patch` | the injection mirrors on the wrong outputs, in the schematic and the layout script, so the offset loop has positive feedback | offset_loop_stability (reversed_injection_margin), caught in the CI run of the Results section (-104.6 to -96.3 deg at the four corners, extracted core); not by hp_corner, see below |
| `tests/faults/filter_cap_half.patch` | the filter capacitor drawn at half its value, which moves the model's f_p | hp_corner, caught in the CI run of the Results section (60.0 kHz at fast_hot, extracted core) |
| `tests/faults/async_clear_lost.patch` | pd's asynchronous clear lost on the sequencer's output flops | sequencer_bench, caught in the CI run of the Results section (19 errors, RTL in Icarus) |

Aimed at hp_corner, the reversed injection is not caught. The `.ac` response has its pole in the right half plane, `hpf` stops with an error on such a pole, and signoff counts a row with no value as a crash, never as a catch. This miss is listed in `signoff/pending`.
## Setup

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its XSPICE code models, OpenVAF, Icarus Verilog, KLayout, the OpenROAD flow scripts under `$FLOW_HOME` and the `signoff` tool on `PATH`. The project needs `signoff` for its sign-off. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

```
make setup
make tables
```

`make setup` makes a Python environment in `build/venv` from `requirements.txt`. `make tables` sweeps sg13_lv_nmos and sg13_lv_pmos at the four corners into gm/ID tables, and a CML stage into a swing and delay table, all in `build/tables/`, and draws `doc/gmid.png`.

## Running

```
make sim CORNER=typ
make layout
make model-check
make wake
make wake-transistors
make datasheet
```

`make sim` runs every testbench at one corner through `signoff sim` and prints its figures. `CORNER` is one of typ, slow_cold, fast_hot and fast_hot_low. `make layout` draws the core into build/gds/mixer_core.gds and doc/mixer_core_layout.png, and `make sim` and `make signoff` draw it first. `make model-check` compiles the model and runs the model testbench at typ. `make wake` runs the wake testbench at typ and draws doc/wake.png. `make wake-transistors` runs the whole macro on transistors with the routed sequencer from pd release through READY at typ and slow_cold, two runs side by side, each with its corner's worst open-loop mismatch draw, and keeps the runs under build/wake_transistors/. It takes hours, so it stays outside CI. With `COUNTS="8 16 4"` it routes a sequencer with those counts (N_BIAS, N_FAST, N_GUARD) for a short check instead. `make datasheet` writes doc/datasheet.md and its plots from the last sign-off run in build/signoff/, and stops with an error when an input is missing. `make flow` runs the sequencer through the OpenROAD flow and writes its routed netlist and that netlist on the kit's cell SPICE into build/flow/, which the pdn testbench includes, and `make logic` runs the sequencer's Icarus testbenches. `make signoff` runs the whole sign-off over all corners and mismatch samples.

## Testing

```
make test
```

This runs the tests of the measurement package `mixmeas`, the model extraction, the wake testbench's measurements, the logic scripts and the datasheet generator on synthetic inputs that the tests write under `tests/cases/generated/` or that are kept in `tests/cases/`.

## Crossings

```
make crossings
make gain-spread
```

`make crossings` runs the shortest testbench of each block once at every crossing of the specification's ranges that the four locked corners leave out (slow transistors at 85 C, fast transistors at -40 C, and slow or fast transistors against the other passive corner, each at 1.08 and 1.32 V). The crossings and their own rows are in `crossings/crossings.toml`, which is kept out of `signoff/`, so CI never runs it. `make gain-spread` runs the mixer testbench over 30 mismatch samples at fast_hot_low from `crossings/gain_spread.toml`. Both run two ngspice runs at a time (set `JOBS` to change it), keep their runs under `build/crossings/`, and regenerate `doc/crossings.md`, which gives each figure with its limit, signoff's verdict and the command that made it. You can narrow a run with `CROSSING=slow_bcs_low BENCH=hpf` (comma lists), and `make crossings-report` rewrites the document from the runs already made. The targets exit with an error when a run fails or a row is missed.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a file: gm_quad, load_cmfb, offset_sense, offset_filter, lo_buffer, bias, mixer_core and mulnullmixer |
| `cells/wires/` | estimated wire loads, kept apart from the blocks |
| `layout/` | the layout script of the core, the PCell loader and the snapshot |
| `model/` | the Verilog-A model |
| `rtl/` | the wake-up sequencer |
| `flow/` | the sequencer's OpenROAD flow script, configuration and constraints |
| `benches/` | the testbenches of the specification rows; `benches/logic/` holds the sequencer's Icarus testbenches, `benches/wake/` the d_cosim wrapper, and `benches/blocks/` block testbenches with ideal stand-ins, run with `signoff sim benches/blocks/blocks.toml BENCH` |
| `mixmeas/` | measurements of the testbenches, the held-LO operating points, the model extraction and the wake run |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tools/` | the table sweeps, the gm/ID plot, the crossing runs, the logic runner, the netlist converter, the wake plot and the datasheet generator |
| `crossings/` | the configurations of the crossing, gain-spread and transistor wake-up runs, outside CI |
| `tests/` | tests, test inputs and planted faults |
| `doc/` | datasheet, design review, design failures, sequencer guide, crossings and plots |
