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

RESULTS_RUN

| Row | Limit | Worst | At | From |
|---|---|---|---|---|
RESULTS_ROWS

`doc/datasheet.md` gives every row at every corner, the curves of gain and noise figure against IF and the Gm drain minimum with the LO running, from the same run. The transistor wake-up of the whole macro through READY (`make wake-transistors`) is recorded in `doc/wake_sequencer.md`, and the comparison of the model's two modes (`make model-modes`) in `doc/model.md`.

## Noise figure estimate

The noise figure is an estimate from `.noise`, because ngspice has no periodic noise analysis. At each corner the noise testbench runs a noise sweep from 100 kHz to 25 MHz with the LO held in one phase, the same sweep with the LO at its crossing and the outputs shorted at the IF, the model's quad deck for the commutation efficiency eta, and an operating point at the crossing for the switches' gm/ID. Every generator is grouped by the device that makes it and referred to the Gm gates. The terms follow "Noise in RF-CMOS Mixers: A Simple Physical Model" (Darabi and Abidi, IEEE Journal of Solid-State Circuits, 2000):

- Noise made ahead of the quad (the Gm pair and its gate bias) is taken at its white level at the top of the sweep, because a running quad takes it from RF like the signal, so its flicker noise never lands at the IF.
- Noise made after the quad (loads, injection mirrors, sense path, CMFB, RL and the blocks after the quad) stays at the IF while the signal is commuted, so it is divided by eta squared.
- The quad's own noise and the LO buffer's come from the crossing run. A switch pair steering like tanh(x gm/ID / 2) is fitted to eta, and its mean transconductance over the LO period against its peak, s, weights the white part by s and the flicker part by s squared, both over eta squared.

So F = (pi^2/8) (1 + (N_pre + (N_post + N_crossing) / eta^2) / S), where S is the noise of the two 50 Ohm sources at 290 K at the gates. The testbench prints the figure at 100 kHz, 1 MHz and 10 MHz (`nf_dsb_db`, the stretch row), the worst over 1 to 10 MHz (`nf_band_db`) and the five largest contributors at each point. The groups must add up to ngspice's total within 0.1 %, or the testbench fails.

NOISE_SHORTFALL

## Planted faults

| Fault | Slip | Caught by |
|---|---|---|
| `quad_drain_swap` | one quad drain of the drawn core strapped to the wrong output | LVS of signoff/mixer_core.toml |
| `reversed_injection` | the injection mirrors on the wrong outputs, so the offset loop has positive feedback | offset_loop_stability (`reversed_injection_margin`); aimed at hp_corner it is not caught, see `signoff/pending` |
| `filter_cap_half` | the filter capacitor drawn at half its value | hp_corner |
| `async_clear_lost` | pd's asynchronous clear lost on the sequencer's output flops | sequencer_bench |

Aimed at hp_corner, the reversed injection leaves the operating point at its unstable balance. The `.ac` response then has its pole in the right half plane, `hpf` stops with an error, and signoff counts a row with no value as a crash, never as a catch.

## Setup

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its XSPICE code models, OpenVAF, Icarus Verilog, KLayout, the OpenROAD flow scripts under `$FLOW_HOME` and the `signoff` tool on `PATH`. The project needs `signoff` for its sign-off. Only a run whose last line is SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

```
make setup
make tables
```

`make setup` makes a Python environment in `build/venv`. `make tables` sweeps sg13_lv_nmos and sg13_lv_pmos at the four corners into gm/ID tables and a CML stage into a swing and delay table under `build/tables/`, and draws `doc/gmid.png`.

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

`make sim` runs every testbench at one corner (typ, slow_cold, fast_hot or fast_hot_low) and prints its figures. `make layout` draws the core into `build/gds/mixer_core.gds` and `doc/mixer_core_layout.png`. `make model-check` compiles the model and runs the model testbench at typ, and `make model-modes` compares the model's LO-running and baseband modes at every corner. `make wake` runs the wake testbench at typ and draws `doc/wake.png`. `make wake-transistors` runs the whole macro on transistors with the routed sequencer from pd release through READY, which takes hours, so it stays outside CI (`WAKE_CORNERS=typ` runs one corner). `make datasheet` writes `doc/datasheet.md` and its plots from the last sign-off run in `build/signoff/`. `make flow` routes the sequencer and converts its netlist to the kit's cell SPICE, `make logic` runs its Icarus testbenches, and `make signoff` runs the whole sign-off.

`make crossings` runs the shortest testbench of each block at the crossings of the specification's ranges that the four locked corners leave out, and `make gain-spread` the mixer testbench over 30 mismatch samples at fast_hot_low. Both regenerate `doc/crossings.md`.

## Testing

```
make test
```

This runs the tests of the measurement package `mixmeas`, the model extraction, the wake measurements, the logic scripts and the datasheet generator on synthetic inputs with known answers.

## CI

`.ci/run` installs what it uses, runs the flow, the layout, the tables and `make test`, and then `signoff run` on every configuration in `signoff/`, side by side, with as many workers as `nproc` gives. It prints `signoff/pending` at the end.

CI_TABLE

## Repository layout

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a file, and `cells/wires/` with the estimated wire loads |
| `layout/` | the layout script of the core, the PCell loader and the snapshot |
| `model/` | the Verilog-A model |
| `rtl/`, `flow/` | the wake-up sequencer and its OpenROAD flow script |
| `benches/` | the testbenches of the specification rows, the sequencer's Icarus testbenches and the block testbenches |
| `mixmeas/` | measurements of the testbenches, the model extraction and the wake runs |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `crossings/` | configurations of the runs outside CI |
| `tools/` | table sweeps, crossing runs, logic runner, netlist converter, plots and the datasheet generator |
| `tests/` | tests, test inputs and planted faults |
| `doc/` | datasheet, design review, design failures, model and sequencer guides, crossings and plots |
