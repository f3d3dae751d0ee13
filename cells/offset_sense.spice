* offset sense transconductor

.subckt offset_sense vdd vss fp fn ifp ifn ibs pdb

* Figures beside the devices: held operating point on the schematic at typ (signoff sim headroom
* --schematic), unless a corner is named.

* mirror the tail from ibs
* The noise of the sense pair and P7 at the outputs follows k at a fixed injection current, so the
* tail is raised as far as the supply budget allows and the diodes widened with it: k = 11/3 with
* the injection current and k * gm_s of the first noise redesign (k = 5.5, 211 uA).
xmb ibs ibs vss vss sg13_lv_nmos w=8u l=1u ng=2      $ 20 uA, 2.5 uA/um, gm/ID 13 (gm/ID table, L 1)
xmt1 sink ibs vss vss sg13_lv_nmos w=8u l=1u ng=2    $ fifteen units, 307 uA tail
xmt2 sink ibs vss vss sg13_lv_nmos w=8u l=1u ng=2
xmt3 sink ibs vss vss sg13_lv_nmos w=8u l=1u ng=2
xmt4 sink ibs vss vss sg13_lv_nmos w=8u l=1u ng=2
xmt5 sink ibs vss vss sg13_lv_nmos w=8u l=1u ng=2
xmt6 sink ibs vss vss sg13_lv_nmos w=8u l=1u ng=2
xmt7 sink ibs vss vss sg13_lv_nmos w=8u l=1u ng=2
xmt8 sink ibs vss vss sg13_lv_nmos w=8u l=1u ng=2
xmt9 sink ibs vss vss sg13_lv_nmos w=8u l=1u ng=2
xmt10 sink ibs vss vss sg13_lv_nmos w=8u l=1u ng=2
xmt11 sink ibs vss vss sg13_lv_nmos w=8u l=1u ng=2
xmt12 sink ibs vss vss sg13_lv_nmos w=8u l=1u ng=2
xmt13 sink ibs vss vss sg13_lv_nmos w=8u l=1u ng=2
xmt14 sink ibs vss vss sg13_lv_nmos w=8u l=1u ng=2
xmt15 sink ibs vss vss sg13_lv_nmos w=8u l=1u ng=2

* Open the tail in power-down. With ibs at vss the units still leak at fast_hot through the sense
* pair from the gate-line clamps, and the switch's width sets that leakage. It is twice the width
* of the ten-unit tail's switch, because at 8 um its drop left the tail units 11 mV of headroom at
* ss, 1.08 V, 85 C, wcs; pd_current at fast_hot reads 1.32 against 1.28 uA at 8 um (extracted core).
xmf tail pdb sink vss sg13_lv_nmos w=16u l=0.5u ng=4    $ 19 uA/um at 307 uA, against 26 uA/um for the ten-unit tail

* sense the filtered output with M10/M11
xm10a dp fp tail vss sg13_lv_nmos w=32u l=2u ng=2   $ 0.40 uA/um at L 2, twelve units, 768 um2 a side
xm11a dn fn tail vss sg13_lv_nmos w=32u l=2u ng=2   $ L 4 would lower k*gm_s and raise the offset
xm11b dn fn tail vss sg13_lv_nmos w=32u l=2u ng=2
xm10b dp fp tail vss sg13_lv_nmos w=32u l=2u ng=2
xm10c dp fp tail vss sg13_lv_nmos w=32u l=2u ng=2
xm11c dn fn tail vss sg13_lv_nmos w=32u l=2u ng=2
xm11d dn fn tail vss sg13_lv_nmos w=32u l=2u ng=2
xm10d dp fp tail vss sg13_lv_nmos w=32u l=2u ng=2
xm10e dp fp tail vss sg13_lv_nmos w=32u l=2u ng=2
xm11e dn fn tail vss sg13_lv_nmos w=32u l=2u ng=2
xm11f dn fn tail vss sg13_lv_nmos w=32u l=2u ng=2
xm10f dp fp tail vss sg13_lv_nmos w=32u l=2u ng=2
xm10g dp fp tail vss sg13_lv_nmos w=32u l=2u ng=2
xm11g dn fn tail vss sg13_lv_nmos w=32u l=2u ng=2
xm11h dn fn tail vss sg13_lv_nmos w=32u l=2u ng=2
xm10h dp fp tail vss sg13_lv_nmos w=32u l=2u ng=2
xm10i dp fp tail vss sg13_lv_nmos w=32u l=2u ng=2
xm11i dn fn tail vss sg13_lv_nmos w=32u l=2u ng=2
xm11j dn fn tail vss sg13_lv_nmos w=32u l=2u ng=2
xm10j dp fp tail vss sg13_lv_nmos w=32u l=2u ng=2
xm10k dp fp tail vss sg13_lv_nmos w=32u l=2u ng=2
xm11k dn fn tail vss sg13_lv_nmos w=32u l=2u ng=2
xm11l dn fn tail vss sg13_lv_nmos w=32u l=2u ng=2
xm10l dp fp tail vss sg13_lv_nmos w=32u l=2u ng=2

* load the pair with diodes P7/P8, three units of P5 each
xp7a dp dp vdd vdd sg13_lv_pmos w=96u l=2u ng=6       $ 1.5 units of P5 at its finger, k = 11/3
xp7b dp dp vdd vdd sg13_lv_pmos w=96u l=2u ng=6
xp8a dn dn vdd vdd sg13_lv_pmos w=96u l=2u ng=6       $ matches P7
xp8b dn dn vdd vdd sg13_lv_pmos w=96u l=2u ng=6

* filter the mirror gate line
* The resistor's noise reaches the outputs through P5 and P6 at their own gm, so it is halved by
* halving the resistor. The capacitance is raised more than that, which moves the pole from 3.9 to
* about 2.9 MHz and also filters the sense pair and P7 above it.
xrgp dp gp vss rppd w=4u l=7.5u                      $ 0.5 kOhm (rppd, typ)
xrgn dn gn vss rppd w=4u l=7.5u
xcgp1 vdd gp vdd vdd sg13_lv_pmos w=64u l=2u ng=4   $ 24 units a side, about 1.4 pF each in inversion
xcgp2 vdd gp vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgp3 vdd gp vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgp4 vdd gp vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgp5 vdd gp vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgp6 vdd gp vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgp7 vdd gp vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgp8 vdd gp vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgp9 vdd gp vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgp10 vdd gp vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgp11 vdd gp vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgp12 vdd gp vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgp13 vdd gp vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgp14 vdd gp vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgp15 vdd gp vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgp16 vdd gp vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgp17 vdd gp vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgp18 vdd gp vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgp19 vdd gp vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgp20 vdd gp vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgp21 vdd gp vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgp22 vdd gp vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgp23 vdd gp vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgp24 vdd gp vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgn1 vdd gn vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgn2 vdd gn vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgn3 vdd gn vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgn4 vdd gn vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgn5 vdd gn vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgn6 vdd gn vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgn7 vdd gn vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgn8 vdd gn vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgn9 vdd gn vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgn10 vdd gn vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgn11 vdd gn vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgn12 vdd gn vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgn13 vdd gn vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgn14 vdd gn vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgn15 vdd gn vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgn16 vdd gn vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgn17 vdd gn vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgn18 vdd gn vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgn19 vdd gn vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgn20 vdd gn vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgn21 vdd gn vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgn22 vdd gn vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgn23 vdd gn vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgn24 vdd gn vdd vdd sg13_lv_pmos w=64u l=2u ng=4

* cancel the Miller feed of P5 and P6
* Their drain overlap puts part of the output on the filtered gate line, which costs conversion
* gain at 10 MHz. An equal cap from the opposite output cancels it.
xcnp ifp gp cap_cmim w=15.2u l=15.2u                 $ 346 fF, the drain overlap of eleven P5 units
xcnn ifn gn cap_cmim w=15.2u l=15.2u

* inject the fp side into ifn with P5
xp5a ifn gp vdd vdd sg13_lv_pmos w=64u l=2u ng=4     $ eleven units, k = 11/3, 51 uA a unit, 0.56 mA
xp5b ifn gp vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xp5c ifn gp vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xp5d ifn gp vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xp5e ifn gp vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xp5f ifn gp vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xp5g ifn gp vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xp5h ifn gp vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xp5i ifn gp vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xp5j ifn gp vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xp5k ifn gp vdd vdd sg13_lv_pmos w=64u l=2u ng=4

* inject the fn side into ifp with P6
xp6a ifp gn vdd vdd sg13_lv_pmos w=64u l=2u ng=4     $ matches P5
xp6b ifp gn vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xp6c ifp gn vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xp6d ifp gn vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xp6e ifp gn vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xp6f ifp gn vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xp6g ifp gn vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xp6h ifp gn vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xp6i ifp gn vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xp6j ifp gn vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xp6k ifp gn vdd vdd sg13_lv_pmos w=64u l=2u ng=4

* clamp the gate lines to vdd in power-down
* The clamps charge the whole gate line when pd rises. At 0.5 um they left its charging current
* in pd_current's window at fast_hot_low (1.54 against 1.00 uA, schematic).
xsdp dp pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1   $ holds the line at vdd
xsdn dn pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xsgp gp pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xsgn gn pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

.ends offset_sense
