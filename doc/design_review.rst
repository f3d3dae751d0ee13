Design review
=============

The plan was reviewed before design work started, and a second review of the
plan added two cases later (R and S rows). The first cut on transistors was
reviewed before the corners were closed (D rows), and the change of the LO
path that followed from it was reviewed before it was built (A rows). The
signed-off single mixer was reviewed once more before the I/Q work (E rows), and
its noise redesign and block model once again, together with the work order
that repairs them (F and G rows). Each
finding is listed with the case that fails, its severity, the change made and
the bench or run that now covers it. Where nothing covers a finding yet, the
table says so and names the part that will.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the CML loads hung from vdd, the quad gates at fast_hot swing
       between 1.32 V and 0.95 V while the quad drains sit at 0.6 V, so the
       off switch never turns off and the gain drops to 15 to 17 dB.
     - blocking
     - In the first cut the CML loads hung from a rail regulated to
       vcm + 0.4 V. That rail fell into dropout at 1.08 V (D3), and the quad
       gate level is now set by a servo instead (A rows). The LO common mode
       is 0.8 V.
     - ``mixer`` bench (conversion_gain) and ``headroom`` bench at every
       corner; ``lo_rail`` bench (lo_rail_stability) on the servo loop;
       ``make crossings``.
   * - R2
     - 10 pF RF coupling capacitors discharge in power-down and take 100 to
       500 ns to recharge through the gate-bias resistors, so the output
       common mode misses the 200 ns window.
     - blocking
     - The RF coupling in every testbench is 1 pF, and the Gm gate bias
       network is sized to settle within 100 ns at slow_cold.
     - ``cmwake`` bench (cm_settle) at every corner.
   * - R3
     - If the injection mirrors carry 86 to 96 % of each output current, the
       CMFB steers too little and one mismatch sample in about 40 cuts the
       PMOS loads off.
     - major
     - The Gm pair area is quadrupled so k gm_s = gm1 suffices, and the loads
       carry about 55 % of each output current.
     - ``offset`` bench prints ``load_share_pct``, the smallest share of an
       output current carried by its PMOS load, in every sample. It was
       40.8 % at the least over the 90 samples of the CI run of 9f81f48.
   * - R4
     - A 1 mV differential step on the filter nodes when fast falls reaches
       the output T times larger and decays with the slow loop, leaving 37 to
       52 mV at READY.
     - major
     - The step is budgeted at 3 mV over T_max, about 50 uV, with minimum
       matched bypass switches and dummies.
     - ``bypass`` bench, own row ``bypass_step`` (50 uV) at every corner with
       30 mismatch samples. The model takes its bypass charge from a
       transistor run of the falling fast edge at each corner, and the
       ``wake`` bench carries it into wake_settled.
   * - R5
     - In power-down nothing drives the injection mirror gate line, so the
       mirrors leak 4 to 11 uA, and a single end sample of i(vdd) is swamped
       by the LO displacement current.
     - major
     - Power-down drives the P5 to P8 gate line and the CMFB output to vdd.
       The current is the mean over the last 100 ns of a run that enters
       power-down from operation.
     - ``pdn`` bench (pd_current) at every corner, in the CI run of the
       README's Results section (figures in the datasheet).
   * - R6
     - A power-down pulse shorter than a clock period could be missed by a
       synchronised sequencer, which would leave READY high over an unsettled
       offset.
     - major
     - pd clears the sequencer asynchronously and its release passes through
       two flops.
     - ``sequencer`` bench (sequencer_bench): 10 ns pd pulses during the bias
       count, before READY and after READY, pd during fast and the clock
       stopped during fast, against the testbench's own reference. The
       planted fault ``async_clear_lost`` removes the asynchronous clear and
       must be caught by it.
   * - R7
     - Sense pair and mirror noise, multiplied by the mirror ratio, reaches
       the IF unfiltered and lifts the noise figure to 17 to 19 dB.
     - major
     - An RC filter at 3 to 5 MHz sits in the P5 to P8 gate line, outside the
       CMFB loop, precharged in power-down.
     - ``noise`` bench (noise_figure, stretch), an estimate from .noise with
       the LO held; ``offset_loop`` bench for the phase cost.
   * - R8
     - The offset budget counted only the threshold term, but the kit also
       draws a length term per instance that does not shrink with area, and
       the mirror mismatch refers to the sense input by 1 / (gm/ID).
     - major
     - M1/M2 and M10/M11 are at least four instances each and P7/P8 have
       WL of at least 8 um2.
     - ``offset`` bench (residual_offset), 30 samples at every corner.
   * - R9
     - f_p sized with the resistor spread alone lands the cold-transistor,
       low-resistance, 85 C crossing at 48 to 54 kHz.
     - minor
     - f_p is sized so that (1 + T_max) f_p,max stays under 45 kHz at the
       worst crossing.
     - ``hpf`` bench (hp_corner) at every corner; ``make crossings`` at the
       crossings, recorded in doc/crossings.md.
   * - R10
     - Reading a baseband tone against the source puts the bench's own
       coupling high-pass into the figure.
     - major
     - Gain and corner are taken from v(ifp, ifn) against the differential
       Gm gate voltage.
     - ``hpf`` and ``mixer`` benches measure against the gate voltage.
   * - R11
     - The gain chain left too little for fast_hot and ignored the loads'
       output resistance, giving 17.3 dB extracted there.
     - blocking
     - The budget is set at fast_hot: 13 mS per side at 1.1 mA, 2 x 2.6 kOhm
       loads and long-L PMOS loads.
     - ``mixer`` bench (conversion_gain) at every corner, on the schematic
       until the core is drawn and extracted.
   * - S1
     - Every row sits in one configuration of kind models, so a drawn core
       with a spacing error or a missing Gm instance would fail no row, and
       the gain would still be read from the schematic.
     - major
     - The drawn core gets a configuration of kind analog with DRC, LVS and
       extraction, and the mixer testbench then reads the netlist extracted
       in the same run.
     - signoff/mixer_core.toml (kind analog): DRC, LVS, capacitance-only
       extraction and conversion_gain on the extracted core at the four
       corners, with the planted layout fault ``quad_drain_swap`` caught by
       LVS. signoff/mulnullmixer.toml simulates the same extracted core.
   * - S2
     - With pd high and the clock running at 40 MHz, the sequencer's flops
       and clock buffers switch more than 100 fF per cycle, over 5 uA at
       fast_hot, while the power-down bench measures only the analog blocks.
     - major
     - An OR gate holds the sequencer's clock high ahead of its clock gate
       while pd is high, so no flop and no clock-gate inverter toggles.
     - ``pdn`` bench (pd_current): the routed sequencer on the kit's
       standard-cell SPICE, fed from the macro's supply with clk toggling at
       40 MHz. The ``sequencer`` bench also checks that no gated clock edge
       reaches the flops while pd is high.
   * - D1
     - Conversion gain at fast_hot_low was 18.83 dB on the schematic, with no
       wire estimate on the Gm drain nodes or the quad gate lines. The
       extracted core would miss the 18 dB row there.
     - blocking
     - Wire estimates of 60 fF on each Gm drain node and 30 fF on each quad
       gate line (plus 15 fF outside the core). RL went from 3.4 to 8.1 kOhm,
       the LO buffer current from 1.1 to 1.8 mA, and the Miller feed of the
       injection mirrors' drain overlap onto their filtered gate line is
       cancelled by cross-coupled 143 fF capacitors (it cost 2.5 dB at
       10 MHz). The schematic gives 22.2 dB at fast_hot_low.
     - ``mixer`` bench (conversion_gain) at every corner on the extracted
       core, and signoff/mixer_core.toml on the core alone.
   * - D2
     - The Gm bias came from one 4.2 um by 0.26 um replica at 1:61, so one
       sigma of its Vth moved both Gm currents by about 6 %.
     - major
     - The replica is one whole M1 unit at 1:8 (140 uA), and every mirror
       device of the bias block, the CMFB tail and the sense tail has at
       least 8 um2.
     - ``make gain-spread``, 30 mismatch samples of the ``mixer`` bench at
       fast_hot_low, recorded in doc/crossings.md.
   * - D3
     - The LO rail's pass device was in dropout at 1.08 V, so the rail loop's
       DC gain fell to 5.3 at fast_hot_low and the rail followed the supply.
     - major
     - The rail is gone. The CML loads hang from vdd, and a DC level shift
       (8 kOhm with 2 pF across it, and a sink) between each buffer output and
       its quad gate line sets the gate level. A servo holds the Gm drain of
       a replica (one quad finger over five Gm fingers, at the held on-switch
       density) at 0.28 V by steering the sinks. It works from 1.08 V at
       every corner.
     - ``headroom`` bench (own row, 50 mV) at every corner; ``lo_rail`` bench
       on the servo loop, which also prints its DC gain.
   * - D4
     - With the LO running at slow_cold the Gm drain dipped to 0.093 V, under
       M1's vdsat of 0.113 V.
     - major
     - The servo sets the Gm drain level from a replica instead of from the
       supply. The ``mixer`` bench prints the Gm drain minimum and mean
       during the transient.
     - ``mixer`` bench (tailp_min_v, tailn_min_v) at every corner;
       ``headroom`` bench.
   * - D5
     - The noise figure took the source noise at the corner's temperature
       and fell back silently to 27 C.
     - major
     - The source noise is taken at 290 K. The share of the two 50 Ohm
       source resistors, which ngspice computes at the corner's temperature,
       is taken from ngspice's own noise summary and removed, so the
       measurement reads no temperature and nothing can fall back to 27 C.
       The stretch row is then missed at both hot corners.
     - ``noise`` bench (noise_figure, stretch); mixmeas tests with a known
       answer of 10.91 dB that would read 10.10 dB at 85 C.
   * - D6
     - A high-pass corner with its pole in the right half plane was reported
       as a negative corner, which meets a lone maximum.
     - major
     - The corner measurement fails on a pole in the right half plane.
       Rerun against hp_corner, the planted fault reversed_injection is
       still not caught, because signoff counts a row with no value as a
       crash, not a catch. It stays listed in signoff/pending, and the same
       patch aimed at offset_loop_stability is caught.
     - mixmeas tests; the planted faults reversed_injection and
       reversed_injection_margin.
   * - D7
     - The bypass bench's operating point converged only through ngspice's
       transient fallback.
     - minor
     - The operating point is taken with fast low, and the transient raises
       fast at its start and drops it later. The 120 operating points (four
       corners, 30 samples) converge by gmin stepping.
     - ``bypass`` bench (bypass_step) at every corner and sample, in the CI
       run of the README's Results section.
   * - D8
     - cm_settle was 178 to 180 ns at the fast corners against 200 ns.
     - minor
     - The Gm gates now charge from the 140 uA replica current, and the
       LO-rate ripple is counted in the 20 mV band.
     - ``cmwake`` bench (cm_settle) at every corner, in the CI run of the
       README's Results section (figures in the datasheet).
   * - D9
     - signoff draws the same 30 seeds at every corner.
     - note
     - The README states the residual offset as the worst of 30 draws at
       each of four corners.
     - README
   * - A1
     - The proposed level shift with a 1 um replica sink against 11 um sinks:
       the narrow finger carries 60 % of its share, so the real gate level
       sat 58 to 77 mV under the replica's, and the gain at fast_hot_low fell
       to 17.9 dB.
     - blocking
     - The sinks are eleven 1 um fingers of the replica sink's own geometry.
     - ``headroom`` and ``mixer`` benches.
   * - A2
     - The NMOS-input OTA could not reach the sink gate level (its output
       device had 33 to 83 mV against a vdsat of 164 to 218 mV), so the servo
       had a DC gain of 0.4 to 5.6.
     - major
     - The servo compares the replica's Gm drain (near 0.28 V) with the
       target through a PMOS-input OTA, whose NMOS mirror sits under the sink
       gate level. Its DC gain is 11 to 28.
     - ``lo_rail`` bench prints the DC gain; ``headroom`` bench.
   * - A3
     - The replica copy of the buffer tail ran at 0.82 V drain against
       0.27 V, 17 % over its share.
     - major
     - The replica copies the off side of the buffer, which carries no tail
       current, so no tail copy is needed.
     - ``headroom`` bench.
   * - A4
     - A fixed 0.16 V target for the Gm drain at the LO crossing lies under
       M1's vdsat at the fast corners.
     - major
     - The target is the held on-switch state (0.28 V), between M1's vdsat
       and the on switch's headroom to vcm, and every device keeps 50 mV with
       the LO held.
     - ``headroom`` bench at every corner; the ``mixer`` bench prints the Gm
       drain minimum with the LO running.
   * - A5
     - cm_settle at fast_hot came to 186 ns in the proposal.
     - minor
     - Rerun on the built design: 153 ns at fast_hot.
     - ``cmwake`` bench.
   * - A6
     - The quad gate lines sat at vdd in power-down, so the quad was on, the
       outputs fell to 0.23 V and pd_current at fast_hot rose to 1.78 uA.
     - minor
     - One PMOS switch opens the loads and the replica in power-down and the
       gate lines are pulled to vss. The CMFB tail got a foot switch. The
       power-down current is 0.75 uA at fast_hot.
     - ``pdn`` bench (pd_current) at every corner.
   * - A7
     - The first servo build left ibq unconnected, so the reference was 0 V.
     - blocking
     - ibq drives the reference and the OTA tail. The finding was made on an
       intermediate build.
     - ``headroom`` and ``lo_rail`` benches.
   * - A8
     - At slow_cold the saturated servo still left 3 to 5 uA in the sinks.
     - minor
     - Cleared by A2: the OTA output reaches the sink threshold.
     - ``headroom`` bench at slow_cold.
   * - A9
     - The proposal's densities and the replica's current were misstated
       (10 uA/um, not 11.5; ibgm 152 uA, not 137).
     - note
     - The cell comments give the simulated values.
     - none needed
   * - E1
     - The wake bench held the LO at DC. With the LO running, R_out at
       slow_cold falls from 3782 to 2248 Ohm, T from 43 to 26 and the fast
       time constant rises from 0.74 to 1.23 us, so 176 clocks of fast left
       5 to 8 mV at READY. An offset planted at the Gm gates is moved to
       2.44 GHz by a running LO.
     - blocking
     - The wake bench runs with the LO running, takes T, R_out and the
       overlap from block runs with the LO running, and plants an output
       offset current of each polarity sized from the worst open-loop output
       offset of the 30 draws at the corner (printed as open_offset_mv).
       N_FAST is 224 clocks, chosen at slow_cold; READY comes at 6.33 us.
     - ``wake`` bench (wake_ready, wake_settled) at every corner;
       ``make wake-transistors`` at typ and slow_cold, recorded in
       doc/wake_sequencer.md.
   * - E2
     - The model took eta from the whole macro's conversion at 40 MHz, so
       its 10 MHz gain was the transistors' own conversion rescaled and the
       model_gain agreement was arithmetic.
     - major
     - gm1 comes from the Gm pair with its drains held, eta from a test
       current into the Gm drains with the LO running and the outputs held,
       and R_out, the overlap and the sense transconductance from the load
       and loop with the LO running. No extraction deck passes RF through
       the Gm pair into the loads, and the transistor mixer run is only
       compared.
     - ``model`` bench (model_gain) at every corner.
   * - E3
     - The macro had never woken up on transistors with its logic: duty tied
       fast low with no sequencer.
     - major
     - duty includes the routed sequencer on the kit's cell SPICE with the
       clock running, so fast comes from the logic. ``make wake-transistors``
       runs the whole macro with the sequencer through READY with the LO
       running and the worst open-loop draw at typ and slow_cold.
     - ``duty`` bench (function_typ), which prints fast's rise and level in
       its window; ``make wake-transistors``, recorded in
       doc/wake_sequencer.md: with gear for the wake run, both corners
       reached READY at 6.336 us at 9555263 (offset error 0.023 mV at typ,
       0.068 mV at slow_cold); the trapezoidal rule had stopped at about
       2 us at typ.
   * - E4
     - Stale statements: RL in load_cmfb, row S1, the Gm gate start-up note
       of the design failures.
     - minor
     - Each statement was made true.
     - reading of the three places
   * - E5
     - The background flow outlived a failed CI step, the IF window was
       written in six places, and the offset_loop bench's operating point
       came from ngspice's transient fallback at slow_cold.
     - minor
     - .ci/run runs the flow in a session of its own and stops it on exit.
       The gain is read over the last IF period of each record, so the
       deck's run length is the one source of the window. The offset_loop
       bench opens the differential loop at DC and keeps the common mode
       closed, so its operating point is the balance and converges by gmin
       or source stepping at every corner, also under the reversed-injection
       fault.
     - .ci/run; ``mixer``, ``duty`` and ``p1db`` benches and the mixmeas
       tests of the window; ``offset_loop`` bench (offset_loop_stability)
       and the fault reversed_injection_margin.
   * - F1
     - The noise figure was read at 10 MHz alone. Below the injection gate
       line's pole (3.9 MHz) the sense path's noise reaches the output
       unfiltered, so the estimate swept from 100 kHz gave 17.5 dB at 1 MHz
       at typ and 18.4 dB at fast_hot_low.
     - major
     - The noise bench sweeps 100 kHz to 25 MHz, five points a decade, and
       prints the figure at 100 kHz, 1 MHz and 10 MHz, the worst over 1 to
       10 MHz and the five largest contributors at each of the three
       points. The datasheet draws the curve at typ and at the worst corner.
     - ``noise`` bench at every corner (noise_figure, stretch, and the own
       stretch row noise_band); datasheet.
   * - F2
     - The estimate divided all output noise by the signal gain, although
       the noise made after the quad is not commuted while the signal is
       (eta 0.79 to 0.83), and left out the quad's own crossing noise.
     - major
     - Noise ahead of the quad is taken at its white level, noise after it
       at the IF divided by eta squared, with eta from the model's quad
       deck at the same corner, and the crossing noise comes from a second
       noise run with the LO at its crossing. The method is written once,
       in the README.
     - ``noise`` bench; mixmeas tests with a known eta, pre- and post-quad
       shares in both orders and a missing or garbled summary.
   * - F3
     - The datasheet's gain against IF was the held-LO response shifted to
       the running gain, so its high-pass corner was 21 kHz where the
       running one is about 11 kHz.
     - major
     - The model has a baseband-equivalent mode (LO averaged, the same
       block runs and equations), and the datasheet draws gain against IF
       from it at every corner with the running corner.
     - ``model`` bench, which writes the curve; ``make model-modes``,
       recorded in doc/model.md.
   * - F4
     - ``make wake-transistors`` chose its draw by the held-LO offset, which
       nearly cancels with the LO running, and no transistor bench read the
       gain after READY.
     - minor
     - The draw is the worst of 30 by its open-loop offset with the LO
       running, and the same run reads the fast-phase decay and the
       conversion gain after READY.
     - ``make wake-transistors WAKE_CORNERS=typ``. Its first run was ended
       before READY, so the row stands open in signoff/pending
       (doc/wake_sequencer.md).
   * - F5
     - The Gm drain headroom with the LO running was quoted at slow_cold
       only, cmwake and duty converged only through the transient fallback,
       and doc/crossings.md predated the noise redesign.
     - minor
     - The datasheet gives the Gm drain minimum at every corner. cmwake and
       duty take the default solver with power-down nodesets, since KLU
       caused the fallback. The crossings were run again.
     - ``mixer`` bench at every corner; ``cmwake`` and ``duty`` logs;
       ``make crossings``, recorded in doc/crossings.md.
   * - F6
     - Figures drifted between documents, review rows carried old figures,
       the README was 24.5k characters, and several deck headers were run
       diaries.
     - minor
     - Each figure is given once, in the README's table or the datasheet,
       and cited elsewhere. The decks say what they do, and their step and
       window histories are in doc/failures.md. Rows R5, R9, D7 and D8 name
       the current run.
     - reading
   * - F7
     - Pinned to two cores, CI took 50.2 minutes, and the I/Q configuration
       would add 50 to 70 minutes.
     - major
     - CPU is budgeted per configuration and counted in seconds. The wake
       bench runs the baseband model and its 30 draws in one ngspice
       process, the held operating point takes both LO phases from one
       sweep, and several decks take fewer steps or shorter windows, each
       compared with the former deck in doc/failures.md.
     - the CI run pinned to two cores in the README's CI section, which
       took 38.3 minutes and so misses the 35-minute budget; the causes are
       given there.
   * - G1
     - A band judged from 1 to 10 MHz can be met by pushing noise below
       1 MHz with a slower gate line.
     - major
     - Every attempt was judged on the whole curve against the core of
       495da3e, and none raised it at any point.
     - ``noise`` bench at every corner; doc/failures.md, "Noise figure
       across the IF band"
   * - G2
     - The gate-line resistors' noise does not scale with k, so no single
       change reaches 14 dB at 1 MHz.
     - major
     - The taken design lowers k with a larger sense tail and halves the
       gate-line resistor behind more capacitance, within 4.6 mA at typ.
       cm_settle and pd_current were rerun at the fast corners. The band
       still misses 14 dB, and the README says by how much.
     - noise_band (stretch); cm_settle; supply_current
   * - G3
     - The checks asked of the baseband mode could not fail, and the
       model's overlap lag sat at an assumed 1 MHz with no gate-line pole.
     - major
     - The modes are compared on the offset after fast falls and at READY
       within 5 %, and the running loop's time constant against the
       transistors' fast-phase decay. The lag is placed from transistor
       gains at 300 kHz, 3 MHz and 10 MHz (166 kHz), and both modes have the
       gate line's pole from a block run.
     - ``make model-modes`` and ``make model-lag``, recorded in doc/model.md;
       the check against the transistor wake-up at typ is open with it
       (signoff/pending).
   * - G4
     - Core-minutes read from file times depend on the load, and the
       sampled benches each paid an ngspice start a run.
     - major
     - CPU is counted in seconds (user plus system). The 30 wake draws run
       in one process and start from the nominal operating point. The README
       gives CPU seconds per bench before and after.
     - the README's CI section
   * - G5
     - One CI run cannot give both an 8-core and a 2-core time.
     - minor
     - The one whole CI run by hand is pinned to two cores and records its
       CPU seconds and the machine's load average. The 8-core time is the
       landing's own CI.
     - the README's CI section
