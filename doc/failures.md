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
