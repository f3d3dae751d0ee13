# mulnullmixer

mulnullmixer is a hard macro for the receive path of a duty-cycled 2.4 GHz FMCW radar on IHP SG13G2, built from sg13_lv devices on 1.2 V (1.08 to 1.32 V, -40 to 85 C). It is a double-balanced Gilbert down-converter whose differential output offset is nulled by a feedback loop: an rhigh and cap_cmim low-pass senses the IF output, and a sense pair with PMOS mirrors injects a correcting current into the outputs. The macro powers down between chirp frames and comes back within a defined wake-up time.

```
 lop/lon ---> lo_buffer (CML from vdd, level shift to the quad gates, servo from a quad+Gm replica) ---> quad gates
                                                                      |
 rfp/rfn -(1 pF)-> gm_quad (M1/M2 Gm, M3-M6 quad) --------------------+--> ifp/ifn
                   load_cmfb (P1/P2 + rppd RL, CMFB to vcm) ----------+       |
                   offset_sense (M10/M11, P7/P8 -> P5/P6) <-- fp/fn --+-- offset_filter
                                                                       (rhigh, cap_cmim, fast bypass)
 iref, pd --> bias (mirrors, power-down rails pdi/pdb) --> every block
```

The core (gm_quad, load_cmfb and offset_sense, as the one cell mixer_core) is drawn by `layout/mixer_core.py` and extracted in every sign-off run. The low-pass filter, the LO buffer and the bias stay schematic. The Verilog-A model, the wake-up sequencer and the datasheet are not built yet and are listed in `signoff/pending`.

![mixer_core layout](doc/mixer_core_layout.png)

## Results

Figures from `signoff run signoff/mulnullmixer.toml` in the CI run (`.ci/run`, empty HOME, 31.7 minutes on 8 cores) of commit 25f2084 on a clean clone. Every transistor row is judged with mixer_core extracted from its layout (capacitance only) and the other blocks as schematics with estimated wire loads. signoff's own table says "on the schematic" for every row of a models configuration; the core in these runs is the extracted one. In that run signoff/mixer_core.toml ended SIGNOFF PASS (DRC, LVS, extraction, conversion_gain at four corners, the layout fault caught). signoff/mulnullmixer.toml ended SIGNOFF FAIL, because its two planted faults could not be applied (see below); its spec check was OPEN with only the rows of unbuilt parts failing.

| Row | Figure | Limit | Worst | At | From |
|---|---|---|---|---|---|
| conversion_gain | mixer.gain_db | >= 18 dB | 22.42 dB | fast_hot_low | extracted core |
| function_typ | duty.gain_db | >= 18 dB | 25.21 dB | typ | extracted core |
| residual_offset | offset.offset_mv | <= 5 mV | 2.41 mV | fast_hot_low, worst of 30 draws at each of four corners | extracted core |
| hp_corner | hpf.corner_khz | <= 50 kHz | 30.0 kHz | fast_hot | extracted core |
| supply_current | idd.idd_ma | <= 6 mA | 4.34 mA | typ | extracted core |
| pd_current | pdn.idd_ua | <= 2 uA | 0.76 uA | fast_hot | extracted core |
| cm_settle | cmwake.settle_ns | <= 200 ns | 165 ns | slow_cold | extracted core |
| cmfb_stability | cmfb_loop.pm_deg | >= 45 deg | 57.5 deg | slow_cold | extracted core |
| offset_loop_stability | offset_loop.pm_deg | >= 45 deg | 84.6 deg | fast_hot | extracted core |
| lo_rail_stability (quad gate servo) | lo_rail.pm_deg | >= 45 deg | 65.0 deg | fast_hot | extracted core |
| headroom (own row) | headroom.margin_mv | >= 50 mV | 53.4 mV | fast_hot_low | extracted core |
| bypass_step (own row) | bypass.step_uv | <= 50 uV | 1.21 uV | typ, sample 7 of 30 | extracted core |
| input_p1db (stretch) | p1db.ip1db_dbm | >= -25 dBm | -23.3 dBm | typ | extracted core |
| noise_figure (stretch) | noise.nf_dsb_db | <= 14 dB | 15.5 dB, missed | fast_hot | extracted core, .noise estimate |
| wake_ready, wake_settled, model_gain, sequencer_*, flow_* | | | not built | | |

signoff draws the same 30 seeds at every corner, so the residual offset is the worst of 30 mismatch draws seen at each of four corners. With the core as a schematic and its wire estimates (`make schematic-gain CORNER=fast_hot_low`) the conversion gain at fast_hot_low was 21.95 dB in `signoff sim` at commit ce9245c, and over 30 mismatch samples on the schematic at commit 79f3146 it ranged from 21.83 to 22.42 dB (mean 22.14, sigma 0.14 dB). The mixer testbench also prints the Gm drain minimum with the LO running (0.16 V at slow_cold against M1's vdsat of 0.11 V).

The noise figure is an estimate from `.noise` with the LO held, because ngspice has no periodic noise analysis. It refers the held-LO output noise at 10 MHz to the Gm gates, less the share of the two 50 Ohm source resistors, compares it with the source noise that reaches the gates at 2.45 GHz, taken at 290 K, and adds pi^2/8 for the switching quad.

The bypass testbench takes its operating point with fast low and raises fast at the start of the transient. In the CI run the offset_loop testbench printed a note that one operating point converged only by ngspice's transient fallback; it is not yet mended.

## Planted faults

`tests/faults/reversed_injection.patch` swaps the injection mirrors onto the wrong outputs, in the schematic and in the layout script alike, so the offset loop has positive feedback, and its fault rebuilds the layout. In the CI run of 25f2084 the older patch, which changed only the schematic, no longer applied, so both of its faults were errors. The patch was then remade; on a patched copy offset_loop_stability reads -103.6 degrees at typ (`signoff sim`), but the whole faults check has not been rerun since. Aimed at hp_corner it is not caught: the `.ac` response has its pole in the right half plane, `hpf` stops with an error on such a pole, and signoff counts a row with no value as a crash, never as a catch. This miss is listed in `signoff/pending`.

`tests/faults/quad_drain_swap.patch` straps one quad drain of the drawn core to the wrong output. signoff/mixer_core.toml catches it by LVS (caught in the CI run of 25f2084).

## Setup

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 and the `signoff` tool on `PATH`. The project needs `signoff` for its sign-off. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

```
make setup
make tables
```

`make setup` makes a Python environment in `build/venv` from `requirements.txt`. `make tables` sweeps sg13_lv_nmos and sg13_lv_pmos at the four corners into gm/ID tables, and a CML stage into a swing and delay table, all in `build/tables/`, and draws `doc/gmid.png`.

## Running

```
make sim CORNER=typ
```

This runs every testbench at one corner through `signoff sim` and prints its figures. `CORNER` is one of typ, slow_cold, fast_hot and fast_hot_low. `make sim` and `make signoff` draw the core first. `make signoff` runs the whole sign-off over all corners and mismatch samples, which took about 30 minutes on 8 cores.

## Testing

```
make test
```

This runs the tests of the measurement package `mixmeas` on synthetic signals that the tests write under `tests/cases/generated/`.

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
| `benches/` | the testbenches of the specification rows; `benches/blocks/` holds block testbenches with ideal stand-ins, run with `signoff sim benches/blocks/blocks.toml BENCH` |
| `mixmeas/` | measurements used by the testbenches' post-processing: tone amplitude, high-pass corner, settling time, phase margin and mean current |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tools/` | the table sweeps, the gm/ID plot and the crossing runs |
| `crossings/` | the configurations of the crossing and gain-spread runs, outside CI |
| `tests/` | measurement tests and planted faults |
| `doc/` | design review, design failures and plots |

`make layout` writes build/gds/mixer_core.gds and doc/mixer_core_layout.png. `make model-check`, `make wake` and `make datasheet` stop with an error until those parts are built.
