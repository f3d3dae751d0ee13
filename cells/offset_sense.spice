* offset sense transconductor

.subckt offset_sense vdd vss fp fn ifp ifn ibs pdb

* mirror the tail from ibs
xmb ibs ibs vss vss sg13_lv_nmos w=8u l=1u ng=2      $ 20 uA, 2.5 uA/um, gm/ID 13 (gm/ID table, L 1)
xmt1 sink ibs vss vss sg13_lv_nmos w=8u l=1u ng=2    $ five units, 100 uA tail
xmt2 sink ibs vss vss sg13_lv_nmos w=8u l=1u ng=2
xmt3 sink ibs vss vss sg13_lv_nmos w=8u l=1u ng=2
xmt4 sink ibs vss vss sg13_lv_nmos w=8u l=1u ng=2
xmt5 sink ibs vss vss sg13_lv_nmos w=8u l=1u ng=2

* Open the tail in power-down. With ibs at vss the five units still leak about
* 0.4 uA at fast_hot through the sense pair from the gate-line clamps.
xmf tail pdb sink vss sg13_lv_nmos w=8u l=0.5u ng=2    $ 25 to 37 mV drop at 100 uA

* sense the filtered output with M10/M11
xm10a dp fp tail vss sg13_lv_nmos w=32u l=2u ng=2   $ 0.44 uA/um at L 2 keeps the pair 50 mV in saturation at fast_hot_low
xm11a dn fn tail vss sg13_lv_nmos w=32u l=2u ng=2   $ 256 um2 a side, L 4 would lower k*gm_s and raise the offset
xm11b dn fn tail vss sg13_lv_nmos w=32u l=2u ng=2
xm10b dp fp tail vss sg13_lv_nmos w=32u l=2u ng=2
xm10c dp fp tail vss sg13_lv_nmos w=32u l=2u ng=2
xm11c dn fn tail vss sg13_lv_nmos w=32u l=2u ng=2
xm11d dn fn tail vss sg13_lv_nmos w=32u l=2u ng=2
xm10d dp fp tail vss sg13_lv_nmos w=32u l=2u ng=2

* load the pair with diodes P7/P8
xp7 dp dp vdd vdd sg13_lv_pmos w=32u l=1u ng=2       $ 32 um2, gm/ID 9.3 (gm/ID table, L 1), gm 8x the M10 gds
xp8 dn dn vdd vdd sg13_lv_pmos w=32u l=1u ng=2       $ matches P7

* filter the mirror gate line
xrgp dp gp vss rppd w=1u l=30u                       $ 8 kOhm
xrgn dn gn vss rppd w=1u l=30u
xcgp gp vdd cap_cmim w=26u l=26u                     $ 1 pF, pole 3.3 to 4.2 MHz with the P5 gates
xcgn gn vdd cap_cmim w=26u l=26u

* cancel the Miller feed of P5 and P6
* Their 142 fF of drain overlap puts 3.4 % of the output on the filtered gate line at 10 MHz,
* which costs 2.5 dB of conversion gain. An equal cap from the opposite output cancels it.
xcnp ifp gp cap_cmim w=9.75u l=9.75u                 $ 143 fF, the drain overlap of eleven P5 units
xcnn ifn gn cap_cmim w=9.75u l=9.75u

* inject the fp side into ifn with P5
xp5a ifn gp vdd vdd sg13_lv_pmos w=32u l=1u ng=2     $ k = 11 units of P7, 0.55 mA
xp5b ifn gp vdd vdd sg13_lv_pmos w=32u l=1u ng=2
xp5c ifn gp vdd vdd sg13_lv_pmos w=32u l=1u ng=2
xp5d ifn gp vdd vdd sg13_lv_pmos w=32u l=1u ng=2
xp5e ifn gp vdd vdd sg13_lv_pmos w=32u l=1u ng=2
xp5f ifn gp vdd vdd sg13_lv_pmos w=32u l=1u ng=2
xp5g ifn gp vdd vdd sg13_lv_pmos w=32u l=1u ng=2
xp5h ifn gp vdd vdd sg13_lv_pmos w=32u l=1u ng=2
xp5i ifn gp vdd vdd sg13_lv_pmos w=32u l=1u ng=2
xp5j ifn gp vdd vdd sg13_lv_pmos w=32u l=1u ng=2
xp5k ifn gp vdd vdd sg13_lv_pmos w=32u l=1u ng=2

* inject the fn side into ifp with P6
xp6a ifp gn vdd vdd sg13_lv_pmos w=32u l=1u ng=2     $ matches P5
xp6b ifp gn vdd vdd sg13_lv_pmos w=32u l=1u ng=2
xp6c ifp gn vdd vdd sg13_lv_pmos w=32u l=1u ng=2
xp6d ifp gn vdd vdd sg13_lv_pmos w=32u l=1u ng=2
xp6e ifp gn vdd vdd sg13_lv_pmos w=32u l=1u ng=2
xp6f ifp gn vdd vdd sg13_lv_pmos w=32u l=1u ng=2
xp6g ifp gn vdd vdd sg13_lv_pmos w=32u l=1u ng=2
xp6h ifp gn vdd vdd sg13_lv_pmos w=32u l=1u ng=2
xp6i ifp gn vdd vdd sg13_lv_pmos w=32u l=1u ng=2
xp6j ifp gn vdd vdd sg13_lv_pmos w=32u l=1u ng=2
xp6k ifp gn vdd vdd sg13_lv_pmos w=32u l=1u ng=2

* clamp the gate lines to vdd in power-down
xsdp dp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   $ small, only holds the line at vdd
xsdn dn pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xsgp gp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xsgn gn pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

.ends offset_sense
