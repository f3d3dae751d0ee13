# mulnullmixer

mulnullmixer is a hard macro for the receive path of a duty-cycled 2.4 GHz FMCW radar on IHP SG13G2, built from sg13_lv devices on 1.2 V (1.08 to 1.32 V, -40 to 85 C). It is a double-balanced Gilbert down-converter whose differential output offset is nulled by a feedback loop. An rhigh and cap_cmim low-pass senses the IF output, and a sense pair with PMOS mirrors injects a correcting current into the outputs. The macro powers down between chirp frames, and a small wake-up sequencer brings it back, bypassing most of the filter resistance while the offset settles, before it raises ready.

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

The core (gm_quad, load_cmfb and offset_sense, as the one cell mixer_core) is drawn by `layout/mixer_core.py` and extracted in every sign-off run. The filter, the LO buffer and the bias stay schematic with estimated wire loads. `model/mulnullmixer.va` is a continuous Verilog-A model whose parameters come from block simulations at each corner (`doc/model.md`), and `rtl/wake_sequencer.sv` is the sequencer, which goes through the kit's OpenROAD flow (`doc/wake_sequencer.md`).

![mixer_core layout](doc/mixer_core_layout.png)

## Results

Figures from `signoff run` in a CI run by hand of commit 5db25ec (`.ci/run` on a clean clone with an empty HOME, pinned to two cores, see CI). Transistor rows are judged with mixer_core extracted from its layout (capacitance only) and the other blocks as schematics with estimated wire loads. signoff's own table says "on the schematic" for every row of a models configuration, although the core in these runs is the extracted one. signoff/mixer_core.toml ended SIGNOFF PASS and signoff/mulnullmixer.toml SIGNOFF OPEN, with every specification row met and the reversed-injection fault aimed at hp_corner as signoff's only open item.

| Row | Limit | Worst | At | From |
|---|---|---|---|---|
| conversion_gain | >= 18 dB | 22.77 dB | fast_hot_low | extracted core |
| function_typ | >= 18 dB | 24.58 dB | typ, from pd release | extracted core, routed sequencer on the kit's cell SPICE |
| residual_offset | <= 5 mV | 2.91 mV | fast_hot_low, worst of 30 draws | extracted core |
| hp_corner | <= 50 kHz | 30.3 kHz | fast_hot | extracted core, LO held |
| supply_current | <= 6 mA | 4.54 mA | typ | extracted core |
| pd_current | <= 2 uA | 1.32 uA | fast_hot | extracted core, routed sequencer |
| cm_settle | <= 200 ns | 173.5 ns | slow_cold | extracted core |
| cmfb_stability | >= 45 deg | 57.7 deg | slow_cold | extracted core |
| offset_loop_stability | >= 45 deg | 79.8 deg | fast_hot | extracted core |
| lo_rail_stability | >= 45 deg | 65.0 deg | fast_hot | extracted core |
| model_gain | <= 1 dB | 0.125 dB | slow_cold | LO-running model from block runs, against the extracted core |
| wake_ready | <= 10 us | 6.332 us | every corner | baseband model with the sequencer in d_cosim |
| wake_settled | <= 3 mV | 1.13 mV | slow_cold | baseband model with the sequencer in d_cosim |
| sequencer_bench, sequencer_reset | 0 | 0, 0 | | RTL in Icarus |
| flow_setup, flow_hold | >= 0 ns | 18.76, 0.124 ns | slow and fast Liberty, 5 % derate | routed and extracted sequencer |
| flow_violations | 0 | 0 | | routed sequencer |
| headroom (own row) | >= 50 mV | 56.8 mV | fast_hot_low | extracted core |
| bypass_step (own row) | <= 50 uV | 1.05 uV | typ, worst of 30 draws | extracted core |
| input_p1db (stretch) | >= -25 dBm | -23.08 dBm | typ | extracted core |
| noise_figure (stretch), 10 MHz | <= 14 dB | 13.67 dB | fast_hot_low | extracted core, `.noise` estimate |
| noise_band (stretch), 1 to 10 MHz | <= 14 dB | 18.58 dB | fast_hot_low, at 1 MHz | extracted core, `.noise` estimate |

`doc/datasheet.md` gives every row at every corner, the gain and noise figure against IF and the Gm drain minimum with the LO running, from the same run. `doc/wake_sequencer.md` records the transistor wake-up through READY (`make wake-transistors`, on an earlier core; the rerun is open) and `doc/model.md` the model's two modes (`make model-modes`).

## Noise figure estimate

The noise figure is an estimate from `.noise`, because ngspice has no periodic noise analysis. At each corner the noise testbench runs a noise sweep from 100 kHz to 25 MHz with the LO held in one phase, the same sweep with the LO at its crossing and the outputs shorted at the IF, the model's quad deck for the commutation efficiency eta, and an operating point at the crossing for the switches' gm/ID. Every generator is grouped by the device that makes it and referred to the Gm gates. The terms follow "Noise in RF-CMOS Mixers: A Simple Physical Model" (Darabi and Abidi, IEEE Journal of Solid-State Circuits, 2000):

- Noise made ahead of the quad (the Gm pair and its gate bias) is taken at its white level at the top of the sweep, because a running quad takes it from RF like the signal, so its flicker noise never lands at the IF.
- Noise made after the quad (loads, injection mirrors, sense path, CMFB, RL and the blocks after the quad) stays at the IF while the signal is commuted, so it is divided by eta squared.
- The quad's own noise and the LO buffer's come from the crossing run. A switch pair steering like tanh(x gm/ID / 2) is fitted to eta, and its mean transconductance over the LO period against its peak, s, weights the white part by s and the flicker part by s squared, both over eta squared.

So F = (pi^2/8) (1 + (N_pre + (N_post + N_crossing) / eta^2) / S), where S is the noise of the two 50 Ohm sources at 290 K at the gates. The testbench prints the figure at 100 kHz, 1 MHz and 10 MHz (`nf_dsb_db`, the stretch row), the worst over 1 to 10 MHz (`nf_band_db`) and the five largest contributors at each point. The groups must add up to ngspice's total within 0.1 %, or the testbench fails.

The noise redesign of the sense path (a lower mirror ratio k = 11/3 with a 307 uA sense tail, and a 0.5 kOhm gate-line resistor behind 24 capacitor units a side) lowered the whole curve against the core of 495da3e, by about 1.3 dB at 1 MHz, and brought the 10 MHz figure under 14 dB at every corner. The band still misses 14 dB: the worst over 1 to 10 MHz is 18.58 dB at fast_hot_low, at 1 MHz, where the sense path makes about half of the circuit's noise and the quad at its crossings a fifth. The supply budget of the I/Q macro leaves no room to lower k further, and the three attempts are in the design failures ("Noise figure across the IF band").

## Planted faults

| Fault | Slip | Caught by |
|---|---|---|
| `quad_drain_swap` | one quad drain of the drawn core strapped to the wrong output | LVS of signoff/mixer_core.toml |
| `reversed_injection` | the injection mirrors on the wrong outputs, so the offset loop has positive feedback | offset_loop_stability (`reversed_injection_margin`); aimed at hp_corner it is not caught, see `signoff/pending` |
| `filter_cap_half` | the filter capacitor drawn at half its value | hp_corner |
| `async_clear_lost` | pd's asynchronous clear lost on the sequencer's output flops | sequencer_bench |

## Setup

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its XSPICE code models, OpenVAF, Icarus Verilog, KLayout, the OpenROAD flow scripts under `$FLOW_HOME` and the `signoff` tool on `PATH`. The project needs `signoff` for its sign-off. Only a run whose last line is SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

```
make setup
make tables
```

`make setup` makes the Python environment in `build/venv`, and `make tables` sweeps the kit's devices into gm/ID tables and a CML stage into a delay table under `build/tables/`.

## Running

```
make sim CORNER=typ
make layout
make model-check
make model-modes
make wake
make wake-transistors
make datasheet
make signoff
```

`make sim` runs every testbench at one corner (typ, slow_cold, fast_hot or fast_hot_low). `make model-check` runs the model testbench at typ, and `make model-modes` compares the model's two modes at every corner. `make wake` runs the wake testbench at typ and draws `doc/wake.png`. `make wake-transistors` runs the whole macro on transistors from pd release through READY (`WAKE_CORNERS=typ` for one corner), which takes hours. `make datasheet` writes `doc/datasheet.md` from the last sign-off run. `make crossings` runs each block's shortest testbench at the crossings of the specification's ranges that the locked corners leave out, and `make gain-spread` the mixer testbench over 30 samples, both into `doc/crossings.md`.

## Testing

```
make test
```

This runs the tests of `mixmeas`, the logic scripts and the datasheet generator on synthetic inputs with known answers.

## CI

`.ci/run` installs what it uses, makes the flow, the layout, the tables and `make test`, then runs `signoff run` on every configuration side by side with `nproc` workers, and prints `signoff/pending`.

Pinned to two cores (`/usr/bin/time taskset -c 2,3 bash .ci/run`, clean clone of 5db25ec, empty HOME), the whole CI took 38.3 minutes and 75.9 CPU-minutes (user plus system) at a load average of 2.5 from other runs on other cores, and the specification rows of signoff/mulnullmixer.toml 36.3 minutes of it. That misses the plan's 35 minutes on two cores and 60 CPU-minutes for the two configurations. The cuts below are offset by the noise redesign, whose larger sense path adds devices to every transistor run, and by the noise testbench, which now runs two noise sweeps, the quad deck and a held sweep. duty is held by the trapezoidal rule's step control, the model bench by its transistor mixer run and load deck, and the 240 sampled runs each pay an ngspice start.

| Bench, all corners and samples | CPU-s at 495da3e | CPU-s after |
|---|---|---|
| wake | 927 | 408 |
| bypass (120 runs) | 707 | 409 |
| model | 653 | 557 |
| pdn | 527 | 295 |
| duty | 489 | 470 |
| offset (120 runs) | 417 | 278 |
| cmwake | 364 | 276 |
| p1db | 177 | 123 |
| idd | 37 | 22 |
| noise | about 15 | about 220 |

wake and model are `/usr/bin/time` of `signoff sim` per corner before and after (at f907541). The other rows before are the measured CPU of the whole sign-off run of 495da3e split by its run folders, and after they are `/usr/bin/time` of `signoff sim` over the bench's corners and samples at 1dfe02a, both on the core before the noise redesign. noise before is estimated from its new cost, and after it is 55 CPU-s at typ and at fast_hot_low on the redrawn core, times four. The design failures ("CI time on two cores") give each comparison.

## Repository layout

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a file, and `cells/wires/` with the estimated wire loads |
| `layout/` | the core's layout script, PCell loader and snapshot |
| `model/` | the Verilog-A model |
| `rtl/`, `flow/` | the wake-up sequencer and its OpenROAD flow script |
| `benches/` | testbenches of the rows, the sequencer and the blocks |
| `mixmeas/` | measurements, model extraction and wake runs |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `crossings/` | configurations run outside CI |
| `tools/` | table sweeps, crossing runs, logic runner, netlist converter, plots, datasheet generator |
| `tests/` | tests, test inputs and planted faults |
| `doc/` | datasheet, design review, design failures, model and sequencer guides, crossings and plots |
