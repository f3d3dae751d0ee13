# Design failures

Each entry is a failure met while the first cut was designed, with its cause and the fix. Figures are schematic figures from the runs named.

## Conversion gain short of the budget with a sine LO
The block testbench of gm_quad and load_cmfb gave about 4 dB less than the (2/pi) gm1 R_out budget. With ideal transconductors in place of M1/M2, a square LO gave 26.0 dB, a sine LO 23.4 dB and a sine LO with 300 fF on the Gm drain node 20.9 dB, so the loss comes from the slow LO crossing and the capacitance of the Gm drain node. Quad and Gm sizes moved the gain by only 0.3 dB. RL was raised from 2.6 to 3.4 kOhm per half, which gave back about 1.1 dB and raised the offset loop gain T by about 1.3.

## Offset loop gain low with short sense devices
M10/M11 at L 0.5 um loaded the P7/P8 diode node with their output conductance and cost about 20 % of the mirror gain (T was 21.8 in the offset block testbench). The sense pair moved to L 1 um with a wider P7/P8, which brought T to 25.7 at typ.

## Bypass switches too resistive at slow_cold
Minimum-width (0.3 um) bypass switches had an on-resistance near the bypassed resistor at slow_cold and halved the fast-mode speed-up. They are 1 um wide now. The differential step when fast falls stays under 1 uV in the block testbench without mismatch.

## Leakage of long-channel NMOS in power-down
At fast_hot, NMOS devices with L of 0.5 to 2 um leak about 8 to 12 nA per um at zero gate voltage, more than at L 0.13 um. The offset sense tail leaked about 0.4 uA through the sense pair in power-down. Every NMOS leg of the bias, the LO buffer and the sense tail now has a foot switch opened by pdb.

## Ideal injection stand-ins in the core testbench
The first core testbench used ideal 0.5 mA sources for the injection mirrors, which pushed the outputs to 2 V in power-down and at start-up. The stand-ins now limit their current near vdd, as a PMOS mirror does.

## Gm gate start-up over its budget
After power-down the Gm gates charged from a 20 uA replica current, so 2 x (1 pF + Cgg) took 110 ns at slow_cold and 124 ns at fast_hot against the 100 ns budget. The replica is now one whole M1 unit fed with 140 uA (seven bias units, cells/bias.spice), so the gates charge seven times faster, and cm_settle, which includes the gate start-up, was 165 ns at slow_cold and less elsewhere in the CI run of 9e0c1a0 (extracted core).

## Phase margin of a loop with the wrong polarity read as large
The phase-margin measurement unwrapped the loop phase from its value at the lowest frequency, so a loop that was negative at DC started at +180 degrees and read a margin near 270 degrees. The phase is now shifted to start between -270 and +90 degrees, and a test case with the wrong polarity must read -90 degrees.

## Load share read from one instance
The offset testbench first took the load share from one instance of P1 against one instance of P6, which read 69 to 78 %. It now sums all four P1 and all eleven P6 instances, which reads 45 to 57 % at typ over 30 mismatch samples.

## Noise analysis plot name
The noise testbench asked for the plot noise1 after two .ac runs, but ngspice numbers its noise plots with a counter that the .ac runs had already moved. The noise analysis now runs first.

## Reversed offset loop not seen by the high-pass corner
With the injection mirrors swapped onto the wrong outputs, the operating point still converges to the symmetric balance of the loop, now an unstable one. The `.ac` response then shows a high-pass of about the same corner with its pole in the right half plane. The corner measurement first reported such a corner negative (-12.6 kHz at typ), which met the 50 kHz maximum. It now stops with an error for an unstable loop, but sign-off counts a row with no value as a crash and not as a catch, so hp_corner still does not catch this fault. The offset loop margin does catch it (about -90 degrees), and the hp_corner case stays listed as a miss.

## Noise estimate counted the gate bias network at baseband
The first noise testbench referred the held-LO output noise at 10 MHz to the Gm gates with the gates free, so the noise of the gate-bias rppd and replica reached the IF at baseband and the estimate read 23.9 to 24.6 dB. A switching quad moves that baseband noise away from the IF, and at 2.45 GHz the 50 Ohm sources shunt the gates. The testbench now holds the gates with 1 nF in the IF-band runs and takes the source noise at the gates from a separate .ac at 2.45 GHz, which gives 13.7 to 13.9 dB.

## Bypass testbench probed a net inside the wrong level
The bypass testbench saved v(xdut.xopen.fp), but the filter nets are joined in mulnullmixer itself and are named xdut.fp. Every sample of the first full run failed with no data saved. The testbench now probes xdut.fp and xdut.fn.

## Quad on-switch in triode with the LO held at fast_hot_low
The first cut's LO rail held the quad gates near 1.0 V at every corner. At fast_hot_low, where Vth is lowest, the on switch then had 0.215 V across it against a vdsat of 0.232 V, and at 1.08 V the rail's pass device itself was in dropout. The quad gate level is now set by a servo from a replica of the on switch and its Gm fingers, with the buffer loads hung from vdd and a DC level shift in each gate line.

## Servo sink replica at a narrow width
The first servo build copied 11 um sinks with a single 1 um finger. The narrow finger has a 37 mV higher Vth and carried 60 % of its share, so the real gate level sat 60 to 80 mV under the replica's. The sinks are now eleven 1 um fingers of the replica's own geometry.

## Servo amplifier below its output level
An NMOS-input OTA with its inputs at the gate level (0.6 to 0.8 V) had its tail higher than the sink gate it had to drive, so its output device stayed in triode and the servo's DC gain was 0.4 to 5.6. The servo now compares the replica's Gm drain, near 0.28 V, through a PMOS-input OTA whose NMOS mirror sits under the sink gate level.

## Miller feed of the injection mirrors
The held-LO response fell from 30.9 dB at 1 MHz to 27.9 dB at 10 MHz at fast_hot_low. The 143 fF drain overlap of each injection mirror put 3.4 % of the output onto its filtered gate line, and the mirror fed it back as a conductance of about 0.17 mS against the 0.42 mS of the output. Removing the gate-line filter recovered 2 dB, which confirmed the path. A 143 fF capacitor from the opposite output onto each gate line cancels the feed and recovered 2.5 dB at 10 MHz, while the filter stays for the noise figure.

## Wider quad lost gain
Widening the quad from 48 to 72 um per switch, to lower its overdrive against the LO swing, cost 0.5 dB at fast_hot_low, because the tail and gate-line capacitance grew with it. A 1.5 times larger LO buffer current with the load scaled down gave 0.6 dB instead.

## Quad on in power-down
With the sinks off in power-down, the gate lines rose to vdd through the buffer loads and turned the quad on. The outputs then fell to 0.23 V through the Gm pair's leakage, and the off PMOS loads and mirrors leaked more, so pd_current at fast_hot rose to 1.78 uA. One PMOS switch now opens the loads and the replica, and the gate lines are pulled to vss in power-down. The CMFB tail mirror, widened to 8 um2, leaked 80 nA at fast_hot and got a foot switch too.

## CMFB sense pair short of headroom at fast_hot_low
The CMFB amplifier's mirror was sized to the load's current density, which put the sense pair's drain 0.2 V over its tail at fast_hot_low, 39 mV above vdsat. The mirror is now 8 um wide, which lifts the drain by about 20 mV. The amplifier's systematic offset from the unequal densities is under 0.3 mV because its gain is above 100.

## Device probes on an extracted core
The offset testbench summed the currents of P1 and P6 by their schematic instance names, which the extracted core renumbers. The offset and headroom testbenches now read every transistor from the netlist of the corner, name each by its nets, and print its operating point.

## Layout fingers wider than the schematic's
The first drawn core used fewer, wider fingers than the schematic (16 um against 4 um for the sense pair and the injection mirrors, 8 um against 4 um for the Gm pair) to shorten the extracted netlist. LVS matched, because it merges parallel fingers, but the wider sense fingers had a 28 mV lower Vgs and left the sense pair with 21 mV over vdsat at fast_hot_low. The schematic now uses the drawn fingers, and the sense pair is half as wide at L 2 um, which gives 53 mV there with the same gate area.

## Sense pair headroom at slow transistors and 85 C
At ss, 1.08 V and 85 C (a crossing outside CI) the sense pair keeps 35 mV over vdsat. Raising its Vgs with L 4 um gave 41 mV, because PSP's vdsat rose almost as much as Vgs, and it lowered the sense pair's gm, so the offset loop gain fell from 39 to 32 at typ and the worst residual offset at fast_hot_low rose from 3.0 to 4.7 mV. A third attempt halved the sense pair's width at L 2 um (four 16 um units a side in schematic and layout, on a copy of 561fce8), which raises its Vgs: in `signoff sim crossings/crossings.toml headroom` the slow_hot_low margin rose from 34.8 to 42.0 mV, but the CMFB amplifier's input pair then set the margin at both crossings, and at fast_wcs_low it fell from 41.4 to 37.7 mV, because the injection current, and with it the CMFB's operating point, moved; it would also have raised the sense pair's offset by the square root of two. The locked corners gave 54.7 mV at fast_hot_low and more elsewhere. It was not taken. The sense pair stays at 32 um units and L 2 um and both crossings are listed in signoff/pending.

## Noise figure at the corner's temperature
The noise estimate took the source noise at the corner's temperature (358 K at fast_hot) and fell back silently to 27 C when the temperature was missing. The source noise is now taken at 290 K, and the source resistors' own share is taken from ngspice's noise summary instead of being computed from a temperature. The fast_hot estimate moved from 13.90 to 14.78 dB on the first cut.

## Bypass testbench operating point
With the bypass on, the offset loop stays closed while gmin is stepped down, and gmin stepping stalled near 4.5e-7 S, so the operating point came only from ngspice's transient fallback in 6 of 54 samples. Nodesets on the filter and output nets did not help. The testbench now takes its operating point with fast low and raises fast at the start of the transient.

## Fault check time at two cores
The faults check runs the whole specification once on a clean copy, which took about 61 minutes on one core, so a run with two jobs hit sign-off's 60-minute limit. The project's configuration sets patience = 2, which doubles the tools' time-outs and checks nothing less.

## Planted fault lost on the drawn core
After the core was drawn, the reversed_injection patch still changed only cells/offset_sense.spice, which the CI run of 25f2084 refused to apply (the schematic's finger counts had changed), and which on the extracted core would change nothing that is simulated. The patch now swaps the injection mirrors in the schematic and in layout/mixer_core.py alike, and the fault rebuilds the layout. Aimed at offset_loop_stability it reads -103.6 deg at typ (`signoff sim` on a patched copy).

## TopMetal1 spacing on the neutralising caps
The first row of neutralising caps broke TM1.a and TM1.b: the TopMetal1 tab stood 0.4 um past the plate and the second row came 1.44 um from the first. The tab is now aligned with the plate edge and the second row is 2 um higher.

## Undrawn blocks listed as cells of the core's configuration
Listing bias, lo_buffer and offset_filter in signoff/mixer_core.toml with an empty layout made the conversion_gain row fail on blocks that will never be drawn. They are included as SPICE in that configuration instead.

## Stale layout fault patch
The quad_drain_swap patch stopped applying once the lines around the quad row changed. It was regenerated; any edit near the quad row needs the same.

## Offset loop testbench operating point at slow_cold
With the bypass on, the offset loop testbench's operating point at slow_cold fails gmin and source stepping within ngspice's default 100 direct iterations and comes from the transient fallback, which signoff notes. Allowing 1000 iterations (`itl1`) let source stepping complete, but in the CI run of 5261ac6 the reversed_injection fault's bypass-on operating point then settled in a latched state with a loop gain below one, so offset_loop_stability gave no value at slow_cold and the fault was no longer caught. The iteration limit was taken out again. The testbench now sets nodesets at vcm on the outputs and the filter nodes, so both points converge by gmin or source stepping at the four corners, nominal and under the reversed-injection fault (`signoff sim` of offset_loop on main and on a patched copy at commit 837d21a). Nodesets on every filter node, or the bypass-on point taken first, gave the transient fallback and a latched point for the fault at slow_cold. On the core redrawn for noise, the CI run of 93641a6 found the fault's operating point at typ latched again despite the nodesets (loop gain below one at the lowest frequency), so offset_loop_stability gave no value there and the fault was not caught. The testbench now opens the differential loop at DC as well: the sense inputs take the filter outputs' common mode plus the differential test signal, so the operating point is the symmetric circuit's one balance, whatever the loop's sign. On d6a4089 with that change (`signoff sim` of offset_loop, extracted core) the product read 84.83 deg at typ and 87.34 deg at slow_cold, both points converging by gmin or source stepping, and a patched copy read -100.6, -96.32, -104.6 and -101.2 deg at typ, slow_cold, fast_hot and fast_hot_low.

## Clock gate switching in power-down
With the kit's latch clock gate alone (enable low in power-down), pd_current at fast_hot rose from 0.76 to 1.89 uA and at typ to 0.70 uA, because the gate's own clock inverters still toggle at 40 MHz. An OR gate now holds the clock high ahead of the gate while pd is high, which gave 1.21 uA at fast_hot and 0.25 uA at typ (`signoff sim` of pdn). Holding the clock low instead made fast rise one edge early, because the first gated edge after pd fell could come from the release itself.

## Power-down testbench run time with the sequencer
The routed sequencer adds about 1000 transistors, and the pdn run at fast_hot went from 6.5 to 22 minutes. KLU was about 15 % faster. The transient now ends at 300 ns, because the supply current is settled within 0.3 % from 150 ns on.

## Sequencer power grid
The flow stopped with PDN-0185 at 30 % utilisation, because the core was too narrow for the platform's TopMetal2 straps. The die is fixed at 130 by 130 um with a 95 um core.

## OpenROAD report commands
`sta::max_fanout_violation_count` crashed with signal 11, and `sta::worst_slack_corner` does not exist in the installed OpenROAD. The flow script counts fanout violators from `report_check_types -max_fanout -violators` and reads the slack with `sta::worst_slack -corner`.

## Icarus start-up of pd
A pd set high in its declaration gives no rising edge, so the flops with an asynchronous clear stayed unknown until the first pulse. The testbenches drive pd high as an edge at time zero.

## Model gain with the quad's overlap
The switching efficiency taken with the IF outputs held by voltage sources (0.88) gave a model gain 4 dB above the transistors, because the quad joins ifp and ifn near each LO crossing and so halves the output resistance with the LO running (3.67 kOhm held, 1.92 kOhm running at typ). The model now has an LO-windowed shunt between the outputs, whose conductance comes from a test current with the LO running.

## Single-pole output fit
A single output pole fitted from 40 and 80 MHz tones left 0.45 dB of error at 10 MHz and an efficiency above 1, because the injection mirrors' gate line adds a pole at 3 to 5 MHz. The model takes the held .ac admittance plus the overlap conductance, reads the efficiency at 40 MHz and sets the output capacitance to match at 10 MHz.

## Model time step at sharp LO edges
With a sharp commutation function the model's gain at a 10 ps step was 0.12 to 0.5 dB off its value at 2 ps. The commutation now goes through its own node with a 1 ps lag, so the time step follows the quad's edges, and its softness never falls below an eighth of the held level. Tying the shunt to the commutation function broke when it became sharp (19.6 dB), so the shunt has its own Gaussian LO window.

## Sequencer counts at slow_cold
With fast held for 108 clocks, the plan's count, the offset at READY was 7.8 mV from its final value at slow_cold (wake bench, model with the sequencer) against the 3 mV row, because the model's fast time constant there is 0.74 us and not the 0.56 us of the plan. N_FAST is now 176, which gave 0.82 mV and READY at 5.13 us at slow_cold.

## Small offset error read as a missing prefix
signoff took a correct wake offset error of 0.038 mV at fast_hot for a figure without its unit's prefix. The wake bench lists offset_error_mv in as_printed. The bypass step was refused the same way in nominal runs at the crossings (6e-6 to 5e-4 uV) and in two samples at slow_cold (0.01 and 0.037 uV); the bypass bench now lists step_uv in as_printed, in the project's configuration and in the crossings'.

## Sign-off time over 30 minutes
With the model, wake, sequencer and flow benches added, the CI run of ba797f5 took 32.2 minutes on 8 cores against the 30-minute aim. The last runs to finish are duty and p1db (about 14 minutes each under the load of both configurations), which start about 13 minutes into the spec check because the row order queues them behind pdn (up to 16 minutes at slow_cold), the mixer transients and cmwake. Running the two configurations side by side, four p1db steps instead of eight, 20 ps steps in pdn and a bypass transient that ends after its last window were not enough. Single-bench `signoff sim` runs with eight runs at once showed that the transients ran long past the point where their figures settle: a 400 ns mixer run took 287 s at slow_cold, pdn 810 s at slow_cold, duty 765 s, p1db 841 s, and each of the 120 bypass samples about 20 s. The gain read over one IF period from 50, 100 or 200 ns of the mixer run agreed within 0.01 dB, duty's over 0.3-0.4 and 0.7-1.2 us within 0.002 dB, and p1db's from 50 ns of each step within 0.01 dB. The mixer run now ends at 200 ns (window 100-200 ns, also in the model bench), duty at 0.8 us (0.7-0.8 us), idd at 150 ns, cmwake at 320 ns, each p1db step at 150 ns (50-150 ns), pdn switches at 25 ns and ends at 200 ns (1.2233 against 1.2248 uA at fast_hot), and the bypass edge falls at 25 ns and the run ends at 51 ns (the same steps within 0.001 uV at typ). The time step stays at 10 ps where a gain is read: 15 and 20 ps lowered the mixer gain at typ by 0.06 and 0.15 dB. Coarser steps were also tried in pdn (50 ps read 1 % high) and bypass (50 ps read 25 % low) and not taken. With these runs, and the flow made beside the tables, tests and layout, the CI run of 9e0c1a0 took 15.9 minutes, of which the spec check of signoff/mulnullmixer.toml took 862 s.

## Power-down operating point at the cold slow corners
When `make crossings` was rerun, pdn gave no operating point at ss, 1.32 V, -40 C with bcs passives: gmin stepping, source stepping and the transient fallback all failed, and at the locked slow_cold corner it had converged only by source stepping. The sequencer alone and the macro alone converged. A reset of the sequencer for the operating point did not help, and a shunt resistance on every node helped at some values (1e14 Ohm) and not at others (1e13, 1e15 and 1e16 Ohm). The testbench now sets nodesets for fast (low) and for the outputs and filter nodes (at vcm), and the operating point then converged by gmin stepping at the four corners and all eight crossings, with the same supply current as before.

## Model gain from block simulations, first decomposition
The model bench took eta from the whole macro's conversion at a 40 MHz IF, so its gain was the transistors' own conversion rescaled. Its parameters now come from blocks that pass no RF through the Gm pair into the loads. The first decomposition read gm1 with the Gm drains held at AC (18.33 mS at 2.45 GHz), eta from a 2.48 GHz test current into the Gm drains with the outputs held (0.748), and the running output impedance at 10 MHz as the held .ac admittance plus the overlap taken as a flat conductance from a DC test current (2222 Ohm). At slow_cold these give (2/pi) gm1 eta |Z| = 25.75 dB against the transistors' 27.12 dB, a miss of 1.37 dB (scratch runs of the new decks on 837d21a, extracted core and schematic blocks). Two faults were found in the decks, not in the fit:

- With the Gm gates left on their bench sources, the tail's RF voltage reached the gates through Cgd and the 50 Ohm and 1 pF source, and M1/M2 returned a current of their own. With the gates held at AC by 1 F, eta reads 0.831.
- The running output conductance at 10 MHz (0.415 mS) is lower than at DC (0.446 mS), so the running impedance at 10 MHz, 2350 Ohm at -12.9 deg from a 10 MHz test current with the LO running, is higher than R_run (2221 Ohm), which no resistor and capacitor in parallel can give. At 40 MHz the same test gave 1711 Ohm, and an RF drive of the gates into free outputs gave 1709 Ohm for each unit of its current into held outputs, so the outputs act as a Norton source with the impedance that the test current reads.

The load deck now reads the impedance at 10 MHz, and the model's overlap shunt has a second part behind a lag with a 1 MHz corner, which is off at DC and meets the measured admittance at 10 MHz. With both changes the model gave 27.14 dB against 27.12 dB at slow_cold (model bench on the working tree before 1567e0d).

## Model high-pass corner with the IF conductance in every state
The lagged conductance first acted whatever the LO did. The hpf measurement takes the response at 1 MHz as its passband, where the lag is half on, so the model's corner read 16.40 kHz against the transistors' 14.14 kHz at slow_cold, and 22.07 against 20.11 kHz at typ. The conductance now acts through the overlap window, so it is off with the LO held, and the corners read 13.99 and 20.08 kHz (model in the hpf bench with the same parameters).

## Wake-up counts with the LO held
The wake bench held the LO at DC and planted a 5 mV offset at the Gm gates. With the LO running, the quad's overlap lowers R_out from 3782 to 2221 Ohm at slow_cold, so T falls from 43.3 to 25.4 and the fast time constant rises to 1.247 us, and a running LO moves an offset at the Gm gates to the LO frequency. The bench now runs the LO as the mixer bench does and plants an output offset current sized from the worst open-loop draw (97.7 mV at slow_cold, 43.98 uA). With N_FAST at 176 clocks the offset at READY was 2.78 mV from its final value at slow_cold (wake bench on the working tree before 1567e0d), against the 3 mV row. N_FAST is now 224, which gives 1.08 mV there (wake bench at 1567e0d).

## Function testbench run time with the sequencer
With the routed sequencer clocked from the start, the duty testbench took 39.2 CPU-minutes at typ with 10 ps steps and gear (the deck of `signoff sim` on 837d21a rerun with ngspice, extracted core, 4 to 7 runs on the 8 cores), against about 15 minutes that it may take in CI. Nearly every step sat at the maximum step, and the device evaluation took 91 % of the time. Coarser steps with gear lost gain, because gear damps the LO, and saved less than their size: 20 ps read 25.005 dB in 22.5 minutes, 25 ps 24.894 dB in 18.0 to 19.9 minutes and 30 ps 24.766 dB in 18.1 to 18.4 minutes (both with KLU), against 25.152 dB at 10 ps. A 200 ns piece at 40 ps took more time points than at 30 ps, and reltol 3e-3 cut the Newton iterations by only 4 %. The trapezoidal rule at 40 ps read 25.024 dB in 12.8 minutes against 25.188 dB at 10 ps with the same rule, and it was taken. The committed testbench read the same 25.024 dB in 13.8 minutes in `signoff sim` at 601712d.

## Mismatch draw moved by the sequencer
ngspice draws each instance's mismatch as it expands the deck, so a sequencer instantiated ahead of the macro takes the first draws and leaves the macro another draw than the open-loop offset deck of the same seed. At typ, draw 7 read 35.93 and -62.99 mV in the open-loop deck and 10.73 and -0.60 mV with the sequencer ahead of the macro (open-loop deck run by hand on 837d21a, extracted core). The transistor wake testbench instantiates the macro first, which gave the same offsets as the deck alone.

## Noise figure over the stretch row
The noise estimate was 14.22 dB at typ and 15.51 dB at fast_hot on the extracted core (`signoff sim signoff/mulnullmixer.toml noise`, commit 837d21a), against the 14 dB stretch row. Grouped by device, the sense path made 64 % of the circuit's output noise at 10 MHz at typ: the two 8 kOhm gate-line resistors 38 %, P7/P8 13 % and M10/M11 13 %. The Gm pair made 19 %, the injection mirrors P5/P6 9 % and the loads P1/P2 8 %. The gate-line filter (pole 3.8 MHz) passes a third of the resistor's noise voltage at 10 MHz onto the P5/P6 gates, and the mirror ratio k = 11 multiplies the noise currents of P7 and the sense pair. The loads and injection mirrors carry the whole DC current of the outputs, but their own channel noise was the smaller part.

One attempt was made, in three steps on the schematic (`signoff sim ... noise --schematic`, noise figure at typ and fast_hot):

| Step | typ | fast_hot | Other figures |
|---|---|---|---|
| first cut | 14.01 dB | 15.31 dB | residual offset 2.98 mV at fast_hot_low, offset loop gain 38.7 at typ |
| P5-P8 at L 2 um and twice the width (four times the gate capacitance, the same current density), sense tail 100 to 200 uA with P7/P8 twice as wide (k = 5.5), gate-line resistor 2 kOhm | 11.86 dB | 12.91 dB | the sense pair at twice its current density lost gm/ID: offset loop gain 33.3 at typ, residual offset 3.47 mV at fast_hot_low |
| gate-line resistor 1 kOhm, seven PMOS capacitor units a side on each gate line, which keep the pole at 3.9 MHz | 11.25 dB | 12.23 dB | |
| sense pair eight units a side, back at its first current density | 11.32 dB | 12.31 dB | offset loop gain 41.2 at typ, residual offset 2.89 mV at fast_hot_low |

With the pole held, the noise of P7 and the sense pair at the outputs follows k and the tail current, and the resistor's noise follows its resistance, so the resistor was taken down and the capacitance up. The neutralising caps were sized again by an .ac of the gate-line voltage against the differential output at 10 MHz, which was least (2.8e-4) at 346 fF against 2.0e-3 at 286 fF and 7.3e-3 at the first cut's 143 fF. On the extracted core the CMFB phase margin at slow_cold fell from 57.5 to 54.6 deg with the larger drains and neutralising caps on the outputs. A 1.2 pF compensation cap gave 58.2 deg, and 1.4 pF gave 64.9 deg on the schematic; 1.2 pF was taken, which slows cm_settle at slow_cold from 164.3 to 170.7 ns. A 16 um tail switch for the doubled tail leaked 138 nA at fast_hot in power-down, and pd_current rose from 1.22 to 1.30 uA, so the switch stayed 8 um wide (81 nA).

The built design against the first cut, worst corner of each row, extracted core (`signoff sim signoff/mulnullmixer.toml BENCH` at each corner, commit c9e282b; conversion gain from `signoff run signoff/mixer_core.toml`; the first cut from the CI run of 9e0c1a0, and its noise figure from commit 837d21a):

| Row | First cut | Built | At |
|---|---|---|---|
| noise_figure | 15.51 dB | 12.54 dB | fast_hot_low (12.45 dB at fast_hot, 11.48 dB at typ) |
| conversion_gain | 22.42 dB | 22.86 dB | fast_hot_low |
| residual_offset, worst of 30 | 2.41 mV | 3.18 mV | fast_hot_low |
| headroom | 53.4 mV | 55.1 mV | fast_hot_low |
| hp_corner | 30.0 kHz | 30.7 kHz | fast_hot |
| cm_settle | 165.3 ns | 171.5 ns | slow_cold |
| cmfb_stability | 57.5 deg | 58.3 deg | slow_cold |
| offset_loop_stability | 84.6 deg | 83.7 deg | fast_hot |
| lo_rail_stability | 65.0 deg | 65.0 deg | fast_hot |
| supply_current | 4.34 mA | 4.44 mA | typ |
| pd_current | 1.22 uA | 1.26 uA | fast_hot |
| input_p1db | -23.2 dBm | -23.5 dBm | typ |

The supply current carries the doubled sense tail (0.1 mA). The core grew from 85 by 285 um to 93 by 376 um.

The residual offset's spread went down, its worst draw up. Over the 30 draws at each corner (`signoff sim signoff/mulnullmixer.toml offset`, extracted core) the root mean square fell from 1.38, 1.33, 1.43 and 1.45 mV (typ, slow_cold, fast_hot, fast_hot_low, commit 837d21a) to 1.27, 1.24, 1.30 and 1.33 mV (commit c9e282b), as the wider sense pair and the larger P7/P5 mirror should give. The worst draw rose from 2.41 to 3.18 mV at fast_hot_low, from one draw (seed 23) that stands 0.7 mV above the next. Each redraw renumbers the extracted devices, which deals the seeds' draws out to other devices. Before the compensation cap and the tail switch were changed, the same core read a worst draw of 2.72 mV at fast_hot_low (root mean square 1.26 mV), and with the compensation cap alone changed, which does nothing at DC, 2.02 mV (1.12 mV).

## Power-down operating point at slow_cold on the redrawn core
pdn at slow_cold gave no operating point on the core as drawn at commit 3fed2e6: dynamic and true gmin stepping and source stepping failed, and then the transient fallback. The schematic converged by gmin stepping, and so did the same extracted netlist with its device lines in another order (one of two shuffles), to the same output voltage within 0.1 mV, so the failure lies in the linear solver's path, not in the circuit. Nodesets on the gate lines, 100 gmin steps and a 1e12 Ohm shunt did not help. ngspice's KLU solver converged by gmin stepping in both orders, and the whole pdn run with KLU read 0.335 uA. The core as drawn at commit c9e282b converged without a change to the testbench (0.334 uA), so the testbench's operating point at slow_cold still hangs on the order of the extracted netlist.

## Resistor noise parts named after the resistor
The first grouping of the noise summary took every name that did not match a device path with a dot after it as unknown, and stopped on r.xdut.xopen.xcore.rfloat0_1overf. ngspice names the parts of a resistor's noise with an underscore after the resistor (rrfp_thermal, rrfp_1overf), so the grouping now takes the longest device path that ends at a dot or an underscore.

## Crossing headroom after the noise redesign
The redrawn core moved the smallest headroom at the two crossings that miss the project's own 50 mV. With the doubled sense tail and the wider sense pair, the sense pair is no longer the limit, and the CMFB amplifier's reference device (xmref) is: `signoff sim crossings/crossings.toml headroom` at commit 93641a6 (extracted core) gave 43.0 mV at ss, 1.08 V, 85 C, wcs (34.8 mV before) and 38.0 mV at ff, 1.08 V, 85 C, wcs (41.4 mV before). The locked corners keep more than 50 mV. Both crossings stay listed in signoff/pending.

## CI run time after the wake-up, model and noise work
The CI run of 93641a6 took 2572 s against the 30 minutes allowed, of which 2457 s were the specification rows of signoff/mulnullmixer.toml. The wake bench with the LO running, the model's block decks, duty with the routed sequencer and the redrawn core (about four times as many extracted transistors as schematic ones, because each finger is a device of its own) each added run time. A `signoff run signoff/mulnullmixer.toml` on 7ad4fa0, beside two transistor wake-up runs, gave these bench times (sum of the runs' wall times under that load): bypass 87.5, model 65.2, wake 52.5, cmwake 50.9, pdn 39.8, mixer 36.6, offset 30.3, duty 24.7 and p1db 22.7 minutes, and signoff starts duty, the longest single run, only after the rows ahead of it in the specification.

Each bench that took more than it needed was shortened and compared with its former steps on the same netlist (the comments of the decks give the figures): mixer and p1db end at 130 ns with 20 ps trapezoidal steps (within 0.01 dB and 0.01 dBm), cmwake, pdn and idd take 40 ps trapezoidal steps (within 0.2 ns, 0.01 % and 0.04 %), the model's load deck 20 ps trapezoidal steps (R_run within 0.01 %), the bypass step falls at 10 ns with 50 ps trapezoidal steps, which read up to 6 % low on the samples tried against a row 45 times larger, and duty takes 50 ps steps (25.215 against 25.216 dB, 14 % fewer steps). The offset bench prints only the output PMOS currents that it reads. No row, sample count or corner was dropped. The first CI run by hand after these changes (commit 2b08546, on a clean clone with one or two transistor wake-up runs beside it on the 8 cores) took 37.0 minutes, of which duty ran from minute 11.8 to 34.1 of the sign-off; the bypass, duty and offset changes and a lower priority for the core's own sign-off run (it takes the cores that the macro's run leaves idle towards its end) came after it. A second run by hand on 1ec6b4b, with one transistor wake-up run beside it, took 32.4 minutes (190 CPU-minutes of user time), with duty from minute 10.0 to 29.6 of the sign-off. The third, on 6f21870 with these changes and again one transistor wake-up run beside it, took 31.7 minutes (189 CPU-minutes of user time; the specification rows 28.9 minutes), with duty from minute 9.2 to 28.8. It is still at the 30-minute limit: duty, which signoff starts after the rows ahead of it, sets the length, and the next cut has to shorten the work ahead of it or duty itself.

Duty could not be shortened by its largest step: past 45 ps the trapezoidal rule's own error control sets the step, and 75 and 100 ps took 17655 and 17705 steps against 17529 at 50 ps (the deck of the CI run of 6f21870, run by hand with ngspice). Each step costs about twice a mixer step, because the sequencer's cells double the transistors that are evaluated. Nodesets for the held operating points (offset, bypass and the open-loop draws all converge by gmin stepping, 2 to 4 s an operating point) converged fast only with values taken from the solution itself, and noopiter or a larger gmin factor saved little, so neither was taken. A run of the mixer deck alone, four at once and eight at once took 61, 74 to 83 and 82 to 88 s, so eight runs at once give about 5.7 times the work of one. The cuts taken, each compared with the former deck on the sign-off folders of 6f21870: p1db drops its 50 mV step, which the interpolation did not read (the three steps give the same -23.45 dBm); the mixer deck takes steps of at most 30 ps (0.055 dB below 20 ps at typ and fast_hot_low, in 22 % less time, for the mixer bench, the core's own sign-off and the model's transistor run; the model's error at fast_hot went from 0.134 to 0.100 dB); the open-loop draws of the wake bench take both LO phases from one DC sweep with the LO's negative side tied to mirror the positive one, so the second phase starts from the first (phase 1 the same and phase 2 within 8 uV on the five draws compared at typ, slow_cold and fast_hot_low, whose offsets were 17 to 140 mV); duty takes trtol 15 with steps of at most 80 ps (24.741 against 25.215 dB in 11822 against 17529 steps, and 860 against 1126 s for trtol 10 beside it; trtol 12 took 13798 steps but 1054 s against 1031 s for the default beside it); and CI starts the flow before the Python environment (its scripts need only the standard library) and the core's sign-off right after the layout, so that it has finished before most of the macro's run. The CI run by hand on a clean clone of 84ae221 (nothing else running) took 24.7 minutes (179 CPU-minutes of user time; the specification rows 22.2 minutes), with duty from minute 7.7 to about 22 of the sign-off and eight runs busy until minute 21. mixer_core ended SIGNOFF PASS and mulnullmixer SIGNOFF OPEN with the same open fault as before.

## Wake run on transistors stopped at typ

The wake run of `make wake-transistors` (whole macro, extracted core, routed sequencer on the kit's cell SPICE) with the trapezoidal rule at 40 ps reached READY at slow_cold (6.336 us, 0.048 mV at d6a4089), but at typ it stopped at 2.005 us (d6a4089) and, with xmu 0.49, at 2.055 us (0eda83f's deck), each time on a rising clock edge with ngspice's "timestep too small" at the branch of the vcm source. The step collapsed where the cells' outputs switch; why the trapezoidal rule fails there at typ and not at slow_cold was not traced further. Fix: the wake run takes gear at the same 40 ps (the filter runs keep the trapezoidal rule). Run by hand, the typ deck with gear went through READY; `make wake-transistors` at 9555263 then reached READY at 6.336 us at both corners, 0.023 mV of offset error at typ and 0.068 mV at slow_cold, in 11183 and 13321 CPU-seconds for the wake runs.

## Noise figure across the IF band
The noise estimate was read at 10 MHz alone, with the LO held, and divided every device's output noise by the held signal gain before adding pi^2/8 for the quad. Below the injection gate line's pole (3.9 MHz) the sense path's noise reaches the outputs unfiltered, so the figure at the specification's IF hid the rest of the band. The noise of the loads, the injection mirrors and the sense path is not commuted by the quad while the signal is, and the quad's own noise at the LO crossings was missing. Fix: the noise testbench sweeps 100 kHz to 25 MHz, takes the Gm pair at its white level, divides the post-quad noise by eta squared with eta from the model's quad deck, and adds the crossing noise from a run with the LO at its crossing, as the Noise section of the README describes. It prints the figure at 100 kHz, 1 MHz and 10 MHz and the worst over 1 to 10 MHz (nf_band_db, the stretch row noise_band).

With the corrected estimate the core of commit 495da3e misses 14 dB at 10 MHz at the fast corners and by more than 5 dB over the band (`signoff sim signoff/mulnullmixer.toml noise --corner CORNER`, testbench of commit 7cc6802, extracted core):

| Corner | 100 kHz | 1 MHz | 10 MHz | 1 to 10 MHz |
|---|---|---|---|---|
| typ | 22.93 dB | 18.52 dB | 12.91 dB | 18.52 dB |
| slow_cold | 21.53 dB | 17.23 dB | 11.62 dB | 17.23 dB |
| fast_hot | 24.31 dB | 19.72 dB | 14.13 dB | 19.72 dB |
| fast_hot_low | 24.50 dB | 19.86 dB | 14.36 dB | 19.86 dB |

The worst over the band is at 1 MHz at every corner. There, at typ, the sense path made 69 % of the circuit's noise in the estimate, the quad at its crossings 13 %, and the loads, the injection mirrors and the Gm pair about 6 % each. Within the sense path the gate-line resistors, P7/P8 and M10/M11 made about a third each. At 100 kHz the flicker noise of the quad switches at the crossings was 38 % and the sense path 41 %.

Each attempt was tried on the schematic at the four corners (`signoff sim ... noise --schematic`), against the same core on the schematic, and no attempt raised the curve at any point from 100 kHz to 25 MHz:

| Attempt | typ (100 kHz, 1 MHz, 10 MHz) | fast_hot_low (100 kHz, 1 MHz, 10 MHz) | Band, worst corner |
|---|---|---|---|
| core of 495da3e | 22.27, 18.03, 12.50 dB | 23.83, 19.37, 13.92 dB | 19.37 dB |
| 1: P7/P8 at 1.5 units of P5 (k = 11/3), sense tail 15 units (316 uA), sense pair 12 units a side, 10 gate-line capacitors a side | 21.68, 17.19, 12.18 dB | 23.29, 18.53, 13.64 dB | 18.53 dB |
| 2: attempt 1 with a 0.5 kOhm gate-line resistor and 24 capacitors a side (pole 2.9 MHz) | 21.51, 16.61, 11.75 dB | 23.14, 18.00, 13.21 dB | 18.00 dB |

At a fixed injection current the noise of M10/M11 and P7/P8 at the outputs follows k, so k was lowered by a larger tail, as far as the supply budget allows (4.54 mA at typ on the schematic, against 4.6 mA). The resistor's noise reaches the outputs through the gm of P5/P6, which stays, so the resistor was halved and the capacitance raised. The 0.5 um power-down clamps of the gate line then left its charging current in pd_current's window (1.54 against 1.00 uA at fast_hot_low, 1.47 against 1.28 uA at fast_hot, schematic), and 2 um clamps brought it back to 0.97 and 1.28 uA.

Attempt 2 was drawn (commit 63457f4). With its gate-line capacitors in three row pairs, cmwake at slow_cold on the extracted core found no operating point (ngspice: transient operating point failed, timestep too small), while the schematic settled in 165.1 ns. Like the power-down operating point at slow_cold above, this hangs on the extracted netlist, not on the circuit. With the capacitors in four row pairs it converged (174.5 ns), and that arrangement was drawn.

The drawn attempt 2 against the core of 495da3e, extracted core (`signoff sim signoff/mulnullmixer.toml BENCH --corner CORNER` at commit 63457f4; conversion gain from `signoff run signoff/mixer_core.toml`, which ended SIGNOFF PASS; the reference figures are the README's):

| Corner | 100 kHz | 1 MHz | 10 MHz | 1 to 10 MHz |
|---|---|---|---|---|
| typ | 22.21 dB | 17.12 dB | 12.17 dB | 17.12 dB |
| slow_cold | 20.75 dB | 15.80 dB | 10.88 dB | 15.80 dB |
| fast_hot | 23.65 dB | 18.36 dB | 13.38 dB | 18.36 dB |
| fast_hot_low | 23.86 dB | 18.53 dB | 13.64 dB | 18.53 dB |

| Row | Core of 495da3e | Attempt 2 | At |
|---|---|---|---|
| supply_current | 4.44 mA | 4.535 mA | typ |
| conversion_gain | 22.81 dB | 22.75 dB | fast_hot_low |
| residual_offset, worst of 30 | 3.18 mV | 2.47 mV | fast_hot_low |
| hp_corner | 30.7 kHz | 29.8 kHz | fast_hot |
| offset_loop_stability | 81.9 deg | 80.0 deg | fast_hot |
| cm_settle | 171.3 ns | 174.5 ns | slow_cold (144.4 and 149.5 ns at fast_hot and fast_hot_low) |
| pd_current | 1.28 uA | 1.28 uA | fast_hot (0.97 uA at fast_hot_low) |
| cmfb_stability | 58.3 deg | 57.9 deg | slow_cold |
| headroom | 55.1 mV | 51.7 mV | fast_hot_low, limited by the CMFB amplifier's reference device |

The curve lay under the reference's at every point and corner, by 0.6 to 0.8 dB at 100 kHz, 1.3 to 1.4 dB at 1 MHz and 0.7 to 0.8 dB at 10 MHz, and the 10 MHz figure met the 14 dB stretch row at every corner. The band still missed 14 dB by 4.5 dB at fast_hot_low, at 1 MHz.

A third attempt went on from attempt 2 with a 250 Ohm gate-line resistor and 48 capacitor units a side (pole about 2.2 MHz). On the schematic it gave 21.41, 16.16 and 11.45 dB at typ and 23.06, 17.57 and 12.92 dB at fast_hot_low (100 kHz, 1 MHz, 10 MHz), 0.45 dB under attempt 2 at 1 MHz. With 4 um clamps for the larger gate line, cmwake at slow_cold found no operating point on the schematic. With the 2 um clamps its transient stopped at the first step (timestep too small at the vcm source), so cm_settle could not be shown and the attempt was not drawn. In attempt 2 the remaining noise at 1 MHz is spread over the sense path (about half), the quad at its crossings, the loads, the injection mirrors and the Gm pair, and the supply budget leaves no room to lower k further.

The model bench at typ on the drawn attempt 2 then stopped in its start-up deck (benches/model_startup.sp): the transient aborted in power-down, 3.6 ns after it began, with a timestep too small at the vcm source. The wake bench at slow_cold stopped in the same deck. The schematic of the same cells passed the model bench (gain error 0.350 dB at typ). Run by hand on the extracted netlist, the deck stopped at 3.6 ns with the gate-line clamps at 1 um and at 17.8 ns with 0.5 um clamps, and at 3.3 ns with the capacitors in two row pairs. The model and wake rows would have failed in every arrangement tried, so attempt 2 was first withdrawn (commit 350a5fa), which left the core of 495da3e with 14.13 dB at fast_hot and 14.36 dB at fast_hot_low at 10 MHz, over the 14 dB stretch row.

Attempt 2 (the four row pairs of commit 07d6ea0) was then taken again with a fix in the start-up deck. Run by hand with ngspice on the deck of the model bench's run folder (extracted core, start-up deck with steps of at most 0.2 ns and gear), KLU, reltol 1e-4, the trapezoidal rule and a 1 ps first step all stopped in power-down within 1 ns at slow_cold. A shunt of 1 TOhm on every node (`rshunt`) let typ through but not slow_cold, and 10 GOhm let both through. The shunt carries about 60 pA a node at the filter's 0.6 V, against the filter's 3.3 MOhm and the macro's milliamperes. At typ the model bench read idd 4.6504 against 4.6508 mA, tau_bias 62.38 against 61.82 ns and c_kick 1.494 against 1.502 aF with 10 GOhm and 1 TOhm, and the gain error was 0.061 dB with both (`signoff sim signoff/mulnullmixer.toml model --corner typ`). The wake bench at slow_cold then read 6.332 us and 0.943 mV (`signoff sim signoff/mulnullmixer.toml wake --corner slow_cold`). The start-up deck takes the 10 GOhm shunt.

## Baseband model, transistor wake-up and wake bench time

### Transistor wake-up tested a draw that cancels with the LO running
`make wake-transistors` chose its draw by the open-loop offset with the LO held. Draw 23, the largest held offset at typ and slow_cold, reads 126.6 and -121.9 mV in the two held phases at typ, but 1.29 mV with the LO running, so the loop had almost nothing to remove. Fix: the bench picks the draw by its open-loop offset with the LO running (`benches/wake_transistors_draws.sp`). At typ in the run started at c452f84 that is draw 30 at 42.76 mV, and draw 23 ranks 29th of 30.

### LO-running model under-sampled at 20 and 30 ps
The model's quad switches within about 20 ps of each LO crossing, so the model's 10 MHz gain depends on the largest step. At typ on cd2f134 it read 25.294, 25.404, 25.377, 25.423 and 25.423 dB with 20, 10, 5, 2 and 1 ps, and 25.241 dB in the mixer testbench's 30 ps, against 25.406 dB from the baseband mode in the same window. The first `model-modes` run at typ therefore missed the 0.1 dB bound by 0.11 to 0.17 dB at all three IFs. Fix: the LO-running model runs with steps of at most 2 ps in the model bench and in `make model-modes`, which costs about 1 s a run. The transistors keep the mixer testbench's 30 ps, and model_gain at typ went from 0.117 to 0.066 dB.

### Overlap lag at an assumed corner
The lag on the overlap's IF conductance had its corner at an assumed 1 MHz, which put a step of about 0.3 dB into the gain between 100 kHz and 1 MHz. Transistor runs at typ (`make model-lag` on cd2f134, extracted core) read 25.546, 25.602 and 25.358 dB at 300 kHz, 3 MHz and 10 MHz IF, and with the 1 MHz corner the model was 0.33 dB low at 300 kHz against the 10 MHz ratio. Fix: the corner is 166 kHz, which meets both ratios within 0.034 dB. A transistor run at 100 kHz IF then read 25.515 dB, 0.20 dB above the baseband mode's `.ac`, so the low-frequency output resistance is still open (see the behavioural model guide, "Corner of the overlap lag").

### Wake bench time
At 495da3e the wake bench took 248.5 CPU-seconds at typ: block decks for the model's parameters, 30 held-LO draws of one ngspice start each, and four runs of the model with the LO at 2.44 GHz and 20 ps steps (two wake runs of 10.6 us and two settled-offset runs of 8 us). The wake bench now runs the baseband mode with 0.5 ns steps and takes the settled offset from an operating point, because no current flows in the filter at DC. The 30 draws run in one ngspice process (setseed and mc_source give the same draws as `.option seed`, identical in all 7 printed digits for the draws compared), which alone saved little, 72.6 against about 75 s, because mc_source parses the netlist again for each draw. Starting each draw from the nominal operating point as `.nodeset` took a draw from about 560 Newton steps to 25, and the 30 draws from 72.6 to 25.1 s. The worst held offset at typ moved from 126.6182 to 126.6191 mV and no offset of the 60 moved by more than 1.05 uV. Nodesets tried earlier on the offset and bypass benches had not converged faster; here the nominal point of the same deck was close enough.

The start-up deck takes steps of at most 0.2 ns instead of 0.1 ns (21.6 against 10.4 s). At typ on 37368c3 the bias lag read 60.891 and 60.889 ns, the supply current 4.5807 mA in both, and the bypass charge -2.2448 and -2.2322 aF (0.6 %). The load deck could not be shortened: its window, moved 5 ns earlier, moved R_run by 0.16 %.

## CI time on two cores

At commit 495da3e, `signoff run -j 2` of signoff/mixer_core.toml and then of signoff/mulnullmixer.toml, each under `/usr/bin/time` and `taskset -c 2,3` with nothing else on those cores, took 172 and 4762 CPU-seconds (user plus system) in 92 and 2421 s. mixer_core ended SIGNOFF PASS and mulnullmixer SIGNOFF OPEN with the known reversed-injection miss. The split per bench below is the sum over its run folders of the time from the first to the last file written, scaled by 0.978 so that the benches add up to the measured total. With two workers on two cores each run had a core of its own, so a folder's span is close to its CPU time. Every figure in this section is from the extracted core with the other blocks as schematics. The single mixer's two configurations took 82.2 CPU-minutes against the 60 allowed, and the benches outside the model and wake benches (with the core's configuration) 53.2 of them.

### Power-down operating points through the transient fallback

cmwake at typ and duty (typ only) found their power-down operating points only through ngspice's transient fallback: dynamic and true gmin stepping and source stepping failed, with singular-matrix warnings on the CM sense divider (cmwake) and the filter's rhigh chain (duty). The operating point with its failed attempts and the fallback took about 15 CPU-seconds in cmwake and 44 in duty, against 1.5 and 5 with the fix. Cause: both decks used KLU, which fails on this power-down state, where the outputs, the filter and the bias lines are held by little more than leakage. The default solver, tried alone on the same decks, converged by dynamic gmin stepping at typ. Fix: both decks use the default solver and nodesets that start the outputs, the filter nodes and the common mode at 0.6 V and the tails, bias lines, LO buffer outputs and pdb at 0 V. KLU with the same nodesets still fell back. `signoff sim` at 1dfe02a converged without the fallback in cmwake at typ and slow_cold (directly, without gmin stepping) and in duty at typ (dynamic gmin stepping). The figures did not move: cm_settle 151.79 ns at typ and 171.28 ns at slow_cold, function_typ 24.741 dB. The default solver's transient is slower than KLU's, so duty took 470 CPU-seconds against 489.

### Cuts without a row, corner or sample dropped

Each change was compared with the deck of 495da3e on the same netlist and corner (`signoff sim`, or ngspice on a copy of the sign-off run's deck, pinned to one core).

| Bench | Change | Before | After | Run |
|---|---|---|---|---|
| bypass | KLU; steps up to 1 ns with time points every 25 ps from 9.9 to 11 ns, instead of at most 50 ps everywhere | 0.06434 and 1.046 uV, 6.4 and 6.6 CPU-s | 0.0663 and 1.133 uV, 3.3 and 3.0 CPU-s | typ samples 5 and 27; 20 ps with gear reads 0.06508 and 1.113 uV |
| bypass | the same, more draws | 0.43, 0.4305, 0.8221, 0.126 uV | 0.4629, 0.4524, 0.9054, 0.1298 uV | typ samples 1 and 2, fast_hot_low and slow_cold sample 27 |
| bypass | the same, at fast_hot, where the 120 draws moved most | 0.3066 and 0.1088 uV | 0.2347 and 0.0707 uV | samples 1 and 22; 10 ps with gear reads 0.2352 and 0.0751 uV |
| offset, headroom | both LO phases from one DC sweep of vlop (vlon mirrored), the second starting from the first | 2.4 to 3.0 CPU-s of ngspice a run | 2.0 to 2.4 CPU-s | typ sample 1; the 120 draws agree within 0.7 uV, headroom within 0.01 mV at the four corners |
| cmwake | default solver with nodesets (above), run ends at 260 ns instead of 320 ns | 151.79 and 171.28 ns, about 93 s a corner | 151.79 and 171.28 ns, 62 to 67 CPU-s with `signoff sim` | typ and slow_cold |
| pdn | steps of at most 80 ps instead of 40 ps, trtol 15 | 1.2779 and 0.3341 uA, about 130 CPU-s a corner | 1.2777 and 0.3354 uA, 73 and 77 CPU-s | fast_hot and slow_cold; 80 ps with the default trtol read 1.2771 uA in 116 CPU-s |
| p1db | steps of at most 30 ps (as the mixer bench) instead of 20 ps | -23.45 dBm, 181 s | -23.35 dBm, 124 CPU-s | typ |
| idd | run ends at 100 ns, mean over 50 to 100 ns instead of 50 to 150 ns | 4.4361 mA, 38 s | 4.4361 mA, 22 CPU-s | typ |
| all Python runs | OpenBLAS held to one thread | 0.65 CPU-s to import numpy on eight cores, 0.17 on two | 0.12 and 0.10 | |

The cmwake records of 495da3e cut at 280, 260 and 240 ns gave the same settling times at all four corners, and the common-mode error stayed within 9.5 mV of vcm from 220 ns on (20 mV band). The pdn window could not be moved earlier: the mean over the last 50 ns of a run ending at 150 ns reads 0.67 uA at typ and 1.36 uA at slow_cold, against 0.33 and 0.33 uA at 200 ns.

Tried and not taken: steps of up to 200 ps or 1 ns in bypass without the time points at the edge (sample 27 at typ read 0.6538 and 0.6554 uV, 41 % low); 80 ps steps in cmwake (171.26 ns at slow_cold, but 97 CPU-s against 70), and trtol 15 there (171.08 ns, no time saved); KLU in the mixer deck (25.358 dB, 39.2 CPU-s against 39.8 at typ); a DC sweep with a single step from one phase to the other (slower than four steps, 3.0 to 3.4 CPU-s); dropping the unused OSDI libraries from the held deck's start (0.03 s); nodesets for the bypass operating point, which goes through gmin stepping in every run (the nets of one typ solution made it converge directly at typ and slow_cold, 0.5 to 1.4 s sooner, but half of them are extracted nets of the core whose names follow the drawing, and the outputs, filter, bias and LO buffer nets alone still needed gmin stepping at typ and slow_cold). About 0.8 s of each sampled run is the netlist's setup with its mismatch parameters and 0.15 s the kit's models, which no deck change reaches.

### CPU per bench

Before is the sign-off run of 495da3e split as above. After is `/usr/bin/time taskset -c 2,3 signoff sim signoff/mulnullmixer.toml BENCH -j 2` over the bench's own corners and samples at 1dfe02a (pdn at 07730f1, duty and idd with `--corner typ -j 1`), which includes about 5 CPU-seconds of signoff's own setup a call. Benches whose decks did not change in a way that reaches the simulator were not run again and keep their figure.

| Bench | Runs | Before (CPU-s) | After (CPU-s) |
|---|---|---|---|
| bypass | 120 | 707 | 409 |
| pdn | 4 | 527 | 295 |
| duty | 1 | 489 | 470 |
| offset | 120 | 417 | 278 |
| cmwake | 4 | 364 | 276 |
| p1db | 1 | 177 | 123 |
| mixer | 4 | 160 | 160, not run again |
| idd | 1 | 37 | 22 |
| offset_loop | 4 | 32 | 32, not run again |
| headroom | 4 | 16 | 18 |
| cmfb_loop, lo_rail, hpf | 12 | 26 | 26, not run again |
| faults: hpf and offset_loop runs | 12 | 67 | 67, not run again |
| signoff/mixer_core.toml, whole run | 4 | 172 | 172, not run again |
| these benches | | 3191 | 2348 |
| wake | 4 | 951 | |
| model | 4 | 669 | |
| flow, noise, logic benches and the faults' layout builds | | 123 | |
| both configurations | | 4934 | about 4091 with the other benches as before |

With the wake and model benches as they were, the two configurations come to about 68 CPU-minutes, 8 over the budget, and about 34 minutes of wall time on two cores for the sign-off alone. The benches above take 39 CPU-minutes, so the budget holds once the wake and model benches together take at most about 19 CPU-minutes, and the 35-minute wall time of the whole CI needs less again, because the flow, the tables, the tests and the layout share the two cores.

### Step and window records of the decks

These records stood in the decks' comments at commit 495da3e and are kept here. Records already given in the sections above are not repeated.

| Deck | Record |
|---|---|
| mixer | The gain read over 50-150, 100-200 and 200-400 ns of a 400 ns run at slow_cold agreed within 0.01 dB, and the 200 ns records of 7ad4fa0 cut at 130 ns read within 0.007 dB of their whole length at the four corners (0.017 dB at 120 ns). On 7ad4fa0, 130 ns runs read 25.412 dB at typ and 22.863 dB at fast_hot_low with 20 ps steps, against 25.407 and 22.856 dB with 10 ps and gear in about 230 s. In the CI sign-off folders of 6f21870 (six runs at once on eight cores) 30 ps read 25.358 and 22.808 dB in 83 and 86 s, against 105 and 113 s with 20 ps, and 40 ps read 25.273 and 22.732 dB. |
| bypass | With the fall at 25 ns against 50 ns, typ samples 1 and 2 read 0.3987 and 0.4937 uV against 0.398 and 0.4939 uV, and on 7ad4fa0 samples 5 and 27 read 0.06508 and 1.113 uV with the fall at 10 ns against 0.06587 and 1.114 uV at 25 ns. With gear and the fall at 50 ns, 10 ps read 0.4063 and 0.5059 uV and 50 ps 0.2941 and 0.4103 uV. On 7ad4fa0, sample 27 at typ with the fall at 10 ns read 1.113 uV at 20 ps, 1.017 uV at 30 ps and 0.934 uV at 50 ps with gear, and 1.046 uV at 50 ps with the trapezoidal rule in 13 s against 23 s at 20 ps with gear. |
| pdn | With pd at 50 ns and a 300 ns run, fast_hot read 1.2246 uA over 125-175 ns after pd and 1.2248 uA over the last 100 ns, and the 200 ns run 1.2233 uA. At slow_cold that run read 0.165 uA over the same span and 0.150 uA over its last 100 ns. On 7ad4fa0 at fast_hot, 40 ps with the trapezoidal rule read 1.2779 uA in 4.0 minutes against 1.2778 uA with 20 ps and gear (about 8 minutes) and 1.2816 uA with 40 ps and gear; earlier, with gear, 10 ps read 1.2248, 20 ps 1.2246 and 50 ps 1.2369 uA. Without nodesets gmin stepping failed at the cold ss corners: slow_cold converged only by source stepping, and ss at 1.32 V, -40 C with bcs passives not at all. With {vcm} in the nodeset, gmin stepping failed at slow_cold again. |
| duty | In `signoff sim` at typ on 837d21a, 40 ps with the trapezoidal rule read 25.024 dB in 12.8 CPU-minutes against 25.188 dB in 38.2 minutes at 10 ps, and gear at 20 and 30 ps read 25.005 and 24.766 dB. KLU saved about 10 % of the transient. |
| cmwake | At slow_cold the error stayed within 9.5 mV, LO ripple included, from 250 ns on, and its mean moved by 0.1 mV from 300 to 400 ns. 40 ps with the trapezoidal rule read 171.28 ns in 2.9 minutes on 7ad4fa0 against 171.47 ns with 10 ps and gear in about 10 minutes. |
| p1db | In the CI run of 6f21870 at typ the steps of 2, 20, 35 and 50 mV read 20.02, 19.68, 18.77 and 17.55 dB, and the point (-23.45 dBm) lay between 20 and 35 mV. At slow_cold, windows of 50-150, 100-200 and 200-300 ns of 300 ns steps gave -25.67, -25.68 and -25.68 dBm, and at typ the 150 ns steps of 7ad4fa0 cut at 130 ns gave -23.45 against -23.46 dBm. On 7ad4fa0, 20 ps with the trapezoidal rule read -23.45 dBm in 8.6 minutes against -23.46 dBm with 150 ns steps of at most 10 ps and gear in 22.7. |
| idd | The mean over 50-150 ns read 4.3354 mA at typ against 4.3353 mA over 50-250 ns. On 7ad4fa0, 40 ps with the trapezoidal rule read 4.4361 mA at typ against 4.4378 mA with 10 ps and gear, in about half the time. |
| offset_loop | A loop closed at DC converged at slow_cold only through the transient fallback, and with nodesets the reversed-injection fault still latched at typ, where no margin can be read. |

## Noise bench after the held operating point became one sweep

The noise bench reads the quad switches' gm/ID from a held operating point with the LO at its crossing, through `operating.run_held` with a list of LO states. When the held operating point became one DC sweep of both phases, run_held lost that argument, and in the CI run of 8aa2036 the noise bench stopped at every corner with a Python type error, so the stretch rows noise_figure and noise_band had no value. Fix: run_held takes the sweep and the LO levels it must reach, and the noise bench sweeps vlop from phase 1 to 0.8 V, where the mirrored vlon meets it. `signoff sim signoff/mulnullmixer.toml noise` then read 22.21, 17.12 and 12.17 dB at typ and 23.86, 18.53 and 13.64 dB at fast_hot_low (100 kHz, 1 MHz, 10 MHz), as on 63457f4.

## Sense tail headroom at the slow hot crossings

The noise redesign raised the sense tail from ten to fifteen mirror units (307 uA) but kept the 8 um power-down switch xmf in series, whose drop rose from about 62 to 90 mV at typ. `make crossings` at 99de604 then read a headroom of 11.3 mV at slow_hot_low (ss, 1.08 V, 85 C, wcs) and 42.3 mV at slow_hot_high, both limited by the tail's mirror units, against 43.0 mV before. Every other row of the crossings is met there, and the locked corners keep their headroom row. Fix: xmf is 16 um wide (ng 4), drawn in the core's tail row. On the extracted core (`signoff sim`) the headroom at slow_hot_low rose to 42.3 mV, now limited by the sense pair, slow_hot_high to 58.2 mV (met) and fast_wcs_low from 34.8 to 39.7 mV (xmref). At the locked corners the headroom row went from 51.7 to 56.8 mV (fast_hot_low), pd_current from 1.280 to 1.323 uA (fast_hot) and 1.009 uA (fast_hot_low), cm_settle at slow_cold from 174.5 to 173.5 ns, the worst residual offset of 30 at fast_hot_low from 2.47 to 2.91 mV, and the noise figure at fast_hot_low from 13.64 to 13.67 dB at 10 MHz and from 18.53 to 18.58 dB over the band. signoff/mixer_core.toml ended SIGNOFF PASS. The two crossing rows still missed stand in signoff/pending. `make crossings` at 5db25ec met every other row, but pdn found no operating point at slow_bcs_high (ss, 1.32 V, -40 C, bcs), where it had read 0.41 uA with the 8 um switch. gmin stepping, source stepping and the transient fallback all failed. The same deck with a 1 TOhm shunt on every node, run by hand, converged by gmin stepping. The product's pdn deck was not changed in this round, and the case stands in signoff/pending.

## Transistor wake-up ended with its parent process

`make wake-transistors WAKE_CORNERS=typ` at c452f84 chose draw 30 (42.76 mV open loop with the LO running, 447 s for the 30 draws) and took a settled offset of about 1.94 mV from its filter runs. Its wake run was then ended, after about 6400 CPU-s and before READY, because the process that had started it ended. Nothing of the run's transient was kept. The run needs about 3.3 hours of one core and must be started from a shell that stays open until it ends.
