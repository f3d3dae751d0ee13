* offset sense transconductor

.subckt offset_sense vdd vss fp fn ifp ifn ibs pdb

* Figures beside the devices: held operating point on the schematic at typ (signoff sim headroom
* --schematic), unless a corner is named.

* mirror the tail from ibs
* The tail is twice the first cut's and the diodes twice as wide, so k halves and the sense pair
* and P7 noise at the outputs with it, while k * gm_s and the loop gain stay.
xmb ibs ibs vss vss sg13_lv_nmos w=8u l=1u ng=2      $ 20 uA, 2.5 uA/um, gm/ID 13 (gm/ID table, L 1)
xmt1 sink ibs vss vss sg13_lv_nmos w=8u l=1u ng=2    $ ten units, 211 uA tail
xmt2 sink ibs vss vss sg13_lv_nmos w=8u l=1u ng=2
xmt3 sink ibs vss vss sg13_lv_nmos w=8u l=1u ng=2
xmt4 sink ibs vss vss sg13_lv_nmos w=8u l=1u ng=2
xmt5 sink ibs vss vss sg13_lv_nmos w=8u l=1u ng=2
xmt6 sink ibs vss vss sg13_lv_nmos w=8u l=1u ng=2
xmt7 sink ibs vss vss sg13_lv_nmos w=8u l=1u ng=2
xmt8 sink ibs vss vss sg13_lv_nmos w=8u l=1u ng=2
xmt9 sink ibs vss vss sg13_lv_nmos w=8u l=1u ng=2
xmt10 sink ibs vss vss sg13_lv_nmos w=8u l=1u ng=2

* Open the tail in power-down. With ibs at vss the units still leak
* at fast_hot through the sense pair from the gate-line clamps. The switch sets that leakage,
* so it stays 8 um wide for the doubled tail: 138 nA at 16 um against 81 nA at 8 um in a
* power-down operating point at fast_hot (schematic).
xmf tail pdb sink vss sg13_lv_nmos w=8u l=0.5u ng=2    $ 62 mV drop, 100 mV at fast_hot_low

* sense the filtered output with M10/M11
xm10a dp fp tail vss sg13_lv_nmos w=32u l=2u ng=2   $ 0.41 uA/um at L 2, 512 um2 a side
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

* load the pair with diodes P7/P8, two units of P5 each
xp7a dp dp vdd vdd sg13_lv_pmos w=64u l=2u ng=4       $ 53 uA a unit, k = 5.5
xp7b dp dp vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xp8a dn dn vdd vdd sg13_lv_pmos w=64u l=2u ng=4       $ matches P7
xp8b dn dn vdd vdd sg13_lv_pmos w=64u l=2u ng=4

* filter the mirror gate line
* The resistor's noise reaches the outputs through P5 and P6, so it is small and the capacitance
* large. With the P5 gates and seven PMOS units a side the pole seen from the diodes is 3.9 MHz
* (3.8 MHz at fast_hot_low), about where the first cut's 8 kOhm and 1 pF had it (3.8 MHz).
xrgp dp gp vss rppd w=2u l=7.5u                      $ 1.0 kOhm (rppd, typ)
xrgn dn gn vss rppd w=2u l=7.5u
xcgpa vdd gp vdd vdd sg13_lv_pmos w=64u l=2u ng=4   $ about 1.4 pF each in inversion
xcgpb vdd gp vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgpc vdd gp vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgpd vdd gp vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgpe vdd gp vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgpf vdd gp vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgpg vdd gp vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgna vdd gn vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgnb vdd gn vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgnc vdd gn vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgnd vdd gn vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgne vdd gn vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgnf vdd gn vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcgng vdd gn vdd vdd sg13_lv_pmos w=64u l=2u ng=4

* cancel the Miller feed of P5 and P6
* Their drain overlap puts part of the output on the filtered gate line, which costs conversion
* gain at 10 MHz. An equal cap from the opposite output cancels it.
xcnp ifp gp cap_cmim w=15.2u l=15.2u                 $ 346 fF, the drain overlap of eleven P5 units
xcnn ifn gn cap_cmim w=15.2u l=15.2u

* inject the fp side into ifn with P5
xp5a ifn gp vdd vdd sg13_lv_pmos w=64u l=2u ng=4     $ k = 5.5 units of P7, 53 uA a unit, 0.58 mA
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
xsdp dp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   $ small, only holds the line at vdd
xsdn dn pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xsgp gp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xsgn gn pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

.ends offset_sense
