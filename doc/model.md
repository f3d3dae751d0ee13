# Behavioural model

`model/mulnullmixer.va` is a continuous Verilog-A model of the macro with the macro's ports, so a testbench can hold the model or the transistors. OpenVAF compiles it, and it has no events. Its parameter `baseband` selects one of two modes, which share every other equation and every parameter.

| Mode | baseband | LO | RF ports carry | Used by |
|---|---|---|---|---|
| LO running | 0 | the LO pins drive a smooth commutation function and the quad's overlap window | the RF | the model bench's `model_gain` row (mixer testbench at 10 MHz IF) |
| Baseband equivalent | 1 | averaged over its period, the LO pins are ignored | the IF envelope at the Gm gates | the wake bench, the model bench's gain against IF (datasheet) |

## Equations

With the LO running, the Gm current is gm1 times the differential gate voltage (plus an input offset vos) times a commutation function of the LO that is exactly 1 with the LO held. The function is a soft dead zone whose width gives the quad's commutation efficiency eta, so the IF current is (2/pi) eta gm1 times the RF. Each output has R_out to vcm and c_out. A shunt between the outputs, switched on by a Gaussian window around each LO crossing, stands for the quad's overlap and turns R_out into R_run at DC. A second part of the same shunt acts through a first-order lag (tau_if), so that the output admittance at 10 MHz meets the transistors' value with the LO running.

In the baseband mode the Gm current is (2/pi) eta gm1 times the differential gate voltage, with eta the efficiency of the LO-running mode's own commutation function, and the overlap shunt is on by its mean share over an LO period (lo_share). R_run and the lagged IF admittance are therefore the running averages of the LO-running mode. vos is dropped, because a running LO moves it to the LO harmonics.

In both modes the offset loop is the filter's integrator (R per side, C_d, the bypass ratio set by fast, and a charge c_kick * d v(fast)/dt when fast moves). The sense transconductance g_sense acts through the injection gate line's pole (tau_gate), pd ties the filter nodes to vcm, and the bias starts as a first-order lag. An output offset current i_offset stands for a mismatch that stays at DC with the LO running. The design has no bypass of the gate line, so the model has none.

## Parameters

The model and wake benches take every parameter from block simulations of the extracted core and the schematic blocks at their corner, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. Both modes take the same set. None of the decks passes an RF tone or an RF `.ac` through the Gm pair into the loads.

| Deck | LO | Parameters |
|---|---|---|
| `benches/model_open.sp` | held | gm1 at 2.45 GHz with the Gm drains held at AC; R_out from a differential test current on the outputs; g_sense from the sense inputs with the loop open; the gate line's pole, where the sense transconductance (sense response over output impedance) falls 3 dB; the filter's pole, resistance and bypass ratio; vos from the held output offset |
| `benches/model_quad.sp` | running | eta, from a 2.48 GHz test current into the Gm drains and the 40 MHz current into the held outputs |
| `benches/model_load.sp` | running, no RF | R_run and the impedance of one output at 10 MHz, from a DC and a 10 MHz test current with the loop open |
| `benches/model_startup.sp` | held, no RF | the bias start-up lag and the supply current from a pd release, and the bypass charge from a falling fast edge |

The wake bench leaves out the quad deck, because it passes no RF. The model then keeps its own commutation function, and the baseband mode's eta is that function's efficiency.

The LO-running mode must take steps of at most 2 ps, because its quad switches within about 20 ps of each LO crossing. The model bench therefore runs the model in the mixer testbench with 2 ps steps, while the transistors keep the testbench's 30 ps.

### Corner of the overlap lag

The lag's corner is placed from transistor runs with the LO running, not assumed. `make model-lag` runs the whole macro on transistors at typ with an RF tone at 300 kHz, 3 MHz and 10 MHz IF (`benches/model_if.sp`, one IF period after 30 ns, the mixer testbench's steps) and the load deck, and picks the corner at which the model's output admittance gives the transistors' gain ratios to 10 MHz. The model meets the running impedance at 10 MHz at any corner, so only the ratios decide.

| IF | Transistors | Model, lag at 166 kHz | Model, lag at 1 MHz |
|---|---|---|---|
| 300 kHz | 25.546 dB | 0.000 dB | -0.330 dB |
| 3 MHz | 25.602 dB | +0.034 dB | -0.002 dB |
| 10 MHz | 25.358 dB | reference | reference |

The model columns give its error in the ratio to 10 MHz. The transistor gains come from `make model-lag` at commit cd2f134 (extracted core, schematic blocks, typ, 1232 CPU-seconds on one core), and the corner is set in `mixmeas/model.py`.

A single lag cannot meet the transistors below 300 kHz. The same IF deck at 100 kHz (run by hand at commit 69eba3f with the lag run's header and netlist, 2905 CPU-seconds) read 25.515 dB on transistors, where the baseband mode's `.ac` at typ (model bench at f907541) reads 25.317 dB, 0.20 dB low. From 100 kHz to 3 MHz the transistors' gain stays within 0.09 dB, so their running output resistance there lies about 5 % above the R_run that the load deck reads over 20 to 120 ns, which was still rising as its window started later. Over all three IFs the best single corner is 49 kHz, with errors of -0.016, +0.105 and +0.033 dB at 100 kHz, 300 kHz and 3 MHz, against -0.28 dB at 100 kHz with 166 kHz. The lag was not moved, and the low-frequency R_run is open.

In band the baseband mode's `.ac` at typ reads 25.624, 25.717 and 25.426 dB at 300 kHz, 3 MHz and 10 MHz, 0.078, 0.115 and 0.068 dB above the transistors.

## Comparing the modes

`make model-modes` runs `crossings/model_modes.toml` at every corner, two corners at a time, and keeps the runs under `build/model_modes/`. At each corner it takes one parameter set from the block decks and runs both modes:

- The gain at 100 kHz, 1 MHz and 10 MHz IF, with 1 mV at the Gm gates (`benches/model_modes.sp`), read over the second of two IF periods. The LO-running mode gets the RF at the LO plus the IF, the baseband mode the IF envelope, a cosine with the same phase, so the loop's start-up transient is the same in both. The modes must agree within 0.1 dB.
- The wake-up with the sequencer in d_cosim (`benches/wake_lo.sp` and `benches/wake.sp`), with the worst held-LO draw of the 30 planted as an output offset current of each polarity, as in the wake bench. The output offset over 20 LO periods from 100 ns after fast falls must agree within 5 %, and the offset at READY within 5 % or 0.01 mV.
- At typ, the running loop's fast time constant 1 / (2 pi (1 + T_run) f_p * bypass ratio) against the fast-phase decay that `make wake-transistors` fits on transistors, within 10 %. The target fails while that run is missing.

The target exits with an error when a run fails or a figure misses its bound.

### Results

`make model-modes` at commit 35d01a0 (model with parameters from block runs of the extracted core and the schematic blocks, pinned to two cores, 1495 CPU-seconds and 12.6 minutes for the four corners) met every bound of the modes at every corner. The gains are the LO-running mode's, the differences are the larger of the two polarities, and the planted current is that of draw 23, the worst held draw at every corner.

| Corner | Gain at 100 kHz, 1 MHz, 10 MHz | Gain difference | Offset after fast falls | Difference | Offset at READY | Difference |
|---|---|---|---|---|---|---|
| typ | 25.314, 25.737, 25.423 dB | 0.038, 0.005, 0.006 dB | 5.890 mV | 0.039 % | 5.906 mV | 0.076 %, 0.004 mV |
| slow_cold | 27.214, 27.770, 27.334 dB | 0.044, 0.008, 0.010 dB | 6.366 mV | 0.088 % | 6.402 mV | 0.087 %, 0.006 mV |
| fast_hot | 23.717, 24.082, 23.831 dB | 0.028, 0.002, 0.005 dB | 6.172 mV | 0.064 % | 6.176 mV | 0.066 %, 0.004 mV |
| fast_hot_low | 22.895, 23.149, 22.907 dB | 0.027, 0.000, 0.002 dB | 5.885 mV | 0.087 % | 5.887 mV | 0.080 %, 0.005 mV |

The offsets differ by under 0.1 % because both modes settle with the same loop, and with the planted current at DC the output follows I R / (1 + T), which hardly depends on how R is averaged. The bounds therefore catch a mode whose loop or filter differs, not a small error in R_run.

| Corner | T running | (1 + T) f_p time constant with fast high | Fitted fast-phase decay, both modes | Gate line's pole |
|---|---|---|---|---|
| typ | 20.93 | 0.748 us | 0.665 us | 3.61 MHz |
| slow_cold | 26.55 | 1.195 us | 1.046 us | 3.58 MHz |
| fast_hot | 17.39 | 0.515 us | 0.456 us | 3.65 MHz |
| fast_hot_low | 15.59 | 0.588 us | 0.535 us | 3.62 MHz |

The model's own decay is 9 to 12 % faster than the first-order estimate, because above the lag's 166 kHz corner the output's running impedance, and so the loop gain, is higher than at DC. The typ corner failed only its last check: the transistor run it compares with (`make wake-transistors WAKE_CORNERS=typ`, started at c452f84) had not ended, and it was later ended before READY (design failures, "Transistor wake-up ended with its parent process"). That check therefore stands open in `signoff/pending`.

`make model-modes` on the redrawn sense path (tree of 8aa2036, pinned to two cores, 1456 user and 328 system CPU-seconds) met every bound of the modes again at every corner. The check against the transistors failed at typ for the same missing run.

| Corner | Gain at 100 kHz, 1 MHz, 10 MHz | Gain difference | Offset after fast falls | Difference | Offset at READY | Difference | Gate line's pole |
|---|---|---|---|---|---|---|---|
| typ | 25.278, 25.584, 25.259 dB | 0.033, 0.004, 0.005 dB | 4.437 mV | 0.038 % | 4.443 mV | 0.043 %, 0.002 mV | 2.92 MHz |
| slow_cold | 27.139, 27.483, 27.034 dB | 0.035, 0.006, 0.006 dB | 4.806 mV | 0.098 % | 4.812 mV | 0.097 %, 0.005 mV | 2.93 MHz |
| fast_hot | 23.712, 24.023, 23.760 dB | 0.026, 0.002, 0.004 dB | 4.599 mV | 0.069 % | 4.600 mV | 0.037 %, 0.002 mV | 2.94 MHz |
| fast_hot_low | 22.890, 23.112, 22.859 dB | 0.026, 0.000, 0.002 dB | 4.335 mV | 0.084 % | 4.339 mV | 0.090 %, 0.004 mV | 2.90 MHz |

The planted current is that of draw 25, the worst held draw at every corner on this core. The differences are the larger of the two polarities.

## Gain against IF

The model bench runs the baseband mode in `benches/model_baseband.sp`, an `.ac` from 100 Hz to 100 MHz with fast low, and writes `gain_if.txt` into its run folder at every corner. It prints the gain at 100 kHz, 1 MHz and 10 MHz and the running high-pass corner (`running_corner_khz`). `make datasheet` draws the curve of every corner from the last sign-off run.

## Run cost

The wake and model benches each run the block decks at every corner, because benches share no results. The wake bench runs the baseband mode with 0.5 ns steps and takes the settled offset from an operating point, and it runs the 30 held-LO draws in one ngspice process, each started from the nominal operating point. The start-up deck takes 0.2 ns steps. The design failures (section "Wake bench time") give the figures before and after each change.

| Bench | Corner | CPU-seconds at 495da3e | CPU-seconds at f907541 |
|---|---|---|---|
| wake | typ | 248.5 | 100.7 |
| wake | slow_cold | 218.1 | 95.0 |
| wake | fast_hot | 261.3 | 102.7 |
| wake | fast_hot_low | 198.5 | 109.2 |
| model | typ | 182.4 | 136.2 |
| model | slow_cold | 157.6 | 134.1 |
| model | fast_hot | 163.7 | 142.2 |
| model | fast_hot_low | 148.9 | 144.2 |

Each figure is user plus system time of `/usr/bin/time taskset -c 4,5 signoff sim signoff/mulnullmixer.toml BENCH --corner CORNER`, one run at a time, on a clean export of 495da3e and on the worktree at f907541, with other people's runs on the machine's other cores. The 495da3e runs at typ were pinned to one core. The four corners of both benches went from 1579 to 964 CPU-seconds. The model bench keeps its transistor mixer run (about 80 s) and the load deck (about 60 s), which sets the rest.
