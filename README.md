# mulnullmixer

mulnullmixer is a hard macro for the receive path of a duty-cycled 2.4 GHz FMCW radar on IHP SG13G2, built from sg13_lv devices on 1.2 V (1.08 to 1.32 V, -40 to 85 C). It is a double-balanced Gilbert down-converter whose differential output offset is nulled by a feedback loop: an rhigh and cap_cmim low-pass senses the IF output, and a sense pair with PMOS mirrors injects a correcting current into the outputs. The macro powers down between chirp frames and comes back within a defined wake-up time.

```
 lop/lon ---> lo_buffer (CML, loads on the regulated rail vlo) ---> quad gates
                                                                      |
 rfp/rfn -(1 pF)-> gm_quad (M1/M2 Gm, M3-M6 quad) --------------------+--> ifp/ifn
                   load_cmfb (P1/P2 + rppd RL, CMFB to vcm) ----------+       |
                   offset_sense (M10/M11, P7/P8 -> P5/P6) <-- fp/fn --+-- offset_filter
                                                                       (rhigh, cap_cmim, fast bypass)
 iref, pd --> bias (mirrors, power-down rails pdi/pdb) --> every block
```

The first cut is on transistors at every corner. The drawn core, the Verilog-A model, the wake-up sequencer and the datasheet are not built yet and are listed in `signoff/pending`.

## Results

Figures from `signoff run signoff/mulnullmixer.toml` in the CI runs (`.ci/run`) of commits 9f81f48 and b243946 on clean clones, which both ended SIGNOFF OPEN with the same figures. Every figure is from the schematic with estimated wire loads; none is from an extracted layout or from the model.

| Row | Figure | Limit | Worst | At | From |
|---|---|---|---|---|---|
| conversion_gain | mixer.gain_db | >= 18 dB | 19.53 dB | fast_hot | schematic |
| function_typ | duty.gain_db | >= 18 dB | 21.05 dB | typ | schematic |
| residual_offset | offset.offset_mv | <= 5 mV | 3.29 mV | fast_hot, sample 26 of 30 | schematic |
| hp_corner | hpf.corner_khz | <= 50 kHz | 19.4 kHz | fast_hot | schematic |
| supply_current | idd.idd_ma | <= 6 mA | 3.55 mA | typ | schematic |
| pd_current | pdn.idd_ua | <= 2 uA | 1.12 uA | fast_hot | schematic |
| cm_settle | cmwake.settle_ns | <= 200 ns | 178 ns | fast_hot | schematic |
| cmfb_stability | cmfb_loop.pm_deg | >= 45 deg | 72.4 deg | slow_cold | schematic |
| offset_loop_stability | offset_loop.pm_deg | >= 45 deg | 86.9 deg | fast_hot | schematic |
| lo_rail_stability | lo_rail.pm_deg | >= 45 deg | 71.9 deg | fast_hot | schematic |
| input_p1db (stretch) | p1db.ip1db_dbm | >= -25 dBm | -18.4 dBm | typ | schematic |
| wake_ready, wake_settled, model_gain | | | not built | | |
| sequencer_bench, sequencer_reset, flow_* | | | not built | | |
| noise_figure (stretch) | noise.nf_dsb_db | <= 14 dB | 14.78 dB, missed | fast_hot | schematic, .noise estimate, see below |
| bypass_step (own row) | bypass.step_uv | <= 50 uV | 1.01 uV | typ, sample 25 of 30 | schematic, see below |

The conversion gain is judged on the schematic until the core is drawn. The noise figure is an estimate from `.noise` with the LO held, because ngspice has no periodic noise analysis. It refers the held-LO output noise at 10 MHz to the Gm gates, less the share of the two 50 Ohm source resistors, compares it with the source noise that reaches the gates at 2.45 GHz and adds pi^2/8 for the switching quad. The source noise is taken at 290 K, as the definition of noise figure asks, whatever the corner's temperature. The CI runs named above still took it at the corner's temperature and read 13.92 dB at fast_hot. The noise row of the table is from `signoff sim signoff/mulnullmixer.toml noise` at the four corners after the change (12.76 dB at slow_cold, 13.83 dB at typ, 14.65 dB at fast_hot_low and 14.78 dB at fast_hot), so the stretch row is missed at both hot corners.

The bypass testbench takes its operating point with fast low and raises fast at the start of the transient, because with the bypass on the operating point converged only through ngspice's transient fallback. The bypass_step row now runs at fast_hot_low too. Its row in the table is from `signoff sim signoff/mulnullmixer.toml bypass` after the change, in which all 120 operating points (four corners, 30 samples) converged by gmin stepping. The CI runs read 1.02 uV at the same sample.

## Planted faults

`tests/faults/reversed_injection.patch` swaps the injection mirrors onto the wrong outputs, so the offset loop has positive feedback. Sign-off applies it to a copy of the project twice. Aimed at hp_corner it is not caught. The operating point stays at the loop's unstable balance, where the `.ac` response shows a corner of about the same size (12.6 kHz at typ) with its pole in the right half plane. `hpf` stops with an error on such a pole, so hp_corner gives no value, and signoff counts a row without a value as a crash and never as a catch. This miss is listed in `signoff/pending`. Aimed at offset_loop_stability it is caught, because the phase margin falls to about -90 degrees.

## Setup

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 and the `signoff` tool on `PATH`. The project needs `signoff` for its sign-off. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

```
make setup
make tables
```

`make setup` makes a Python environment in `build/venv` from `requirements.txt`. `make tables` sweeps sg13_lv_nmos and sg13_lv_pmos at the three corners into gm/ID tables, and a CML stage into a swing and delay table, all in `build/tables/`, and draws `doc/gmid.png`.

## Running

```
make sim CORNER=typ
```

This runs every testbench at one corner through `signoff sim` and prints its figures. `CORNER` is one of typ, slow_cold and fast_hot. `make signoff` runs the whole sign-off over all corners and mismatch samples, which takes about 15 minutes on 8 cores.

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

`make layout`, `make model-check`, `make wake` and `make datasheet` stop with an error until those parts are built.
