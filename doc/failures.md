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
After power-down the Gm gates charge from the 20 uA replica current, so 2 x (1 pF + Cgg) takes 110 ns at slow_cold and 124 ns at fast_hot against the 100 ns budget. The output common mode still settles within 200 ns at every corner in the core testbench. The fix, more wake current into the replica, is still open.

## Phase margin of a loop with the wrong polarity read as large
The phase-margin measurement unwrapped the loop phase from its value at the lowest frequency, so a loop that was negative at DC started at +180 degrees and read a margin near 270 degrees. The phase is now shifted to start between -270 and +90 degrees, and a test case with the wrong polarity must read -90 degrees.

## Load share read from one instance
The offset testbench first took the load share from one instance of P1 against one instance of P6, which read 69 to 78 %. It now sums all four P1 and all eleven P6 instances, which reads 45 to 57 % at typ over 30 mismatch samples.

## Noise analysis plot name
The noise testbench asked for the plot noise1 after two .ac runs, but ngspice numbers its noise plots with a counter that the .ac runs had already moved. The noise analysis now runs first.

## Reversed offset loop not seen by the high-pass corner
With the injection mirrors swapped onto the wrong outputs, the operating point still converges to the symmetric balance of the loop, now an unstable one. The `.ac` response then shows a high-pass of about the same corner with its pole in the right half plane. The corner measurement reports such a corner negative (-12.6 kHz at typ), which still meets the 50 kHz maximum, so hp_corner does not catch this fault. The offset loop margin does catch it (about -90 degrees), and the hp_corner case stays listed as a miss.

## Noise estimate counted the gate bias network at baseband
The first noise testbench referred the held-LO output noise at 10 MHz to the Gm gates with the gates free, so the noise of the gate-bias rppd and replica reached the IF at baseband and the estimate read 23.9 to 24.6 dB. A switching quad moves that baseband noise away from the IF, and at 2.45 GHz the 50 Ohm sources shunt the gates. The testbench now holds the gates with 1 nF in the IF-band runs and takes the source noise at the gates from a separate .ac at 2.45 GHz, which gives 13.7 to 13.9 dB.

## Bypass testbench probed a net inside the wrong level
The bypass testbench saved v(xdut.xopen.fp), but the filter nets are joined in mulnullmixer itself and are named xdut.fp. Every sample of the first full run failed with no data saved. The testbench now probes xdut.fp and xdut.fn.
