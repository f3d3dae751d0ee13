Design review
=============

The plan was reviewed before design work started, and a second review of the
plan added two cases later. Each finding is listed with the case that fails,
its severity, the change made and the bench or run that now covers it. Where
nothing covers a finding yet, the table says so and names the part that will.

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
     - The CML loads hang from the regulated rail vlo, held at vcm + 0.4 V by
       a PMOS pass device and an amplifier. The LO common mode is 0.8 V.
     - ``mixer`` bench (conversion_gain) at fast_hot with vlo in the LO
       buffer; ``lo_rail`` bench (lo_rail_stability) at every corner. The
       crossing runs outside CI are not done yet.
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
       30 mismatch samples. The model that would carry the step into
       wake_settled is not built yet.
   * - R5
     - In power-down nothing drives the injection mirror gate line, so the
       mirrors leak 4 to 11 uA, and a single end sample of i(vdd) is swamped
       by the LO displacement current.
     - major
     - Power-down drives the P5 to P8 gate line and the CMFB output to vdd.
       The current is the mean over the last 100 ns of a run that enters
       power-down from operation.
     - ``pdn`` bench (pd_current) at every corner.
   * - R6
     - A power-down pulse shorter than a clock period could be missed by a
       synchronised sequencer, which would leave READY high over an unsettled
       offset.
     - major
     - pd clears the sequencer asynchronously and its release passes through
       two flops.
     - Nothing yet. The wake-up sequencer and its self-checking testbench
       (sequencer_bench) will cover it.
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
     - ``hpf`` bench (hp_corner) at every corner. The crossing runs outside
       CI are not done yet.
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
     - Nothing yet. Listed in signoff/pending until mixer_core is drawn.
   * - S2
     - With pd high and the clock running at 40 MHz, the sequencer's flops
       and clock buffers switch more than 100 fF per cycle, over 5 uA at
       fast_hot, while the power-down bench measures only the analog blocks.
     - major
     - The sequencer gates its clock while pd is high, and its standard-cell
       netlist with the clock toggling will be part of the pdn bench.
     - Nothing yet. Listed in signoff/pending until the sequencer is built.
