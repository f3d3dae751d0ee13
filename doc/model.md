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

## Comparing the modes

`make model-modes` runs `crossings/model_modes.toml` at every corner, two corners at a time, and keeps the runs under `build/model_modes/`. At each corner it takes one parameter set from the block decks and runs both modes:

- The gain at 100 kHz, 1 MHz and 10 MHz IF, with 1 mV at the Gm gates (`benches/model_modes.sp`), read over the second of two IF periods. The LO-running mode gets the RF at the LO plus the IF, the baseband mode the IF envelope, a cosine with the same phase, so the loop's start-up transient is the same in both. The modes must agree within 0.1 dB.
- The wake-up with the sequencer in d_cosim (`benches/wake_lo.sp` and `benches/wake.sp`), with the worst held-LO draw of the 30 planted as an output offset current of each polarity, as in the wake bench. The output offset over 20 LO periods from 100 ns after fast falls must agree within 5 %, and the offset at READY within 5 % or 0.01 mV.
- At typ, the running loop's fast time constant 1 / (2 pi (1 + T_run) f_p * bypass ratio) against the fast-phase decay that `make wake-transistors` fits on transistors, within 10 %. The target fails while that run is missing.

The target exits with an error when a run fails or a figure misses its bound.

## Gain against IF

The model bench runs the baseband mode in `benches/model_baseband.sp`, an `.ac` from 100 Hz to 100 MHz with fast low, and writes `gain_if.txt` into its run folder at every corner. It prints the gain at 100 kHz, 1 MHz and 10 MHz and the running high-pass corner (`running_corner_khz`). `make datasheet` draws the curve of every corner from the last sign-off run.
