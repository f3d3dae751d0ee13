* LO buffer with servo-held quad gate level

.subckt lo_buffer vdd vss lop lon lobp lobn ibl ibq ibt ibgm pdi pdb rep repsense

* mirror the bias into the tail
xmbias ibl ibl biasfoot vss sg13_lv_nmos w=4u l=0.5u ng=1          $ 20 uA at 5 uA/um, one 4 um finger of the tail
xmbiasfoot biasfoot pdb vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1   $ feet scale with their legs, so the drops match
xmbiasoff ibl pdi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1         $ minimum, only holds the line low
xmtail tail ibl tailfoot vss sg13_lv_nmos w=330u l=0.5u ng=66      $ 1.8 mA typ, 5.5 uA/um keeps vdsat 0.13 V at slow_cold
xmtailfoot tailfoot pdb vss vss sg13_lv_nmos w=132u l=0.13u ng=24  $ stacks the tail off, long-L NMOS leaks about 10 uA/mm at fast_hot

* switch the LO
* The loads hang from vdd through one wide switch, so pd can hold the quad gates low
* without a path from vdd through the loads.
xmtop top pdi vdd vdd sg13_lv_pmos w=120u l=0.2u ng=24   $ 30 Ohm, 53 mV at 1.8 mA; L 0.2 for less leakage at fast_hot
xmlop bufn lop tail vss sg13_lv_nmos w=36u l=0.13u ng=12  $ 50 uA/um fully steered, commutes with 0.25 V peak
xmlon bufp lon tail vss sg13_lv_nmos w=36u l=0.13u ng=12
xrloadp top bufp vss rppd w=3u l=2.98u b=0                $ 260 Ohm typ, 0.47 V held swing
xrloadn top bufn vss rppd w=3u l=2.98u b=0

* shift the level to the quad gates
* The held LO difference passes at DC, so a held bench still steers the quad. The sinks set
* only the common mode, I_s (R_L + R_s) below the loads.
xrshiftp bufp lobp vss rppd w=1u l=30.8u b=0              $ 8 kOhm, 58 uA for the largest shift at fast_hot
xrshiftn bufn lobn vss rppd w=1u l=30.8u b=0
xcshiftp bufp lobp cap_cmim w=36u l=36u                   $ 2 pF, 0.93 of the buffer swing reaches the quad gates
xcshiftn bufn lobn cap_cmim w=36u l=36u
xmsinkp lobp shift vss vss sg13_lv_nmos w=11u l=2u ng=11  $ eleven 1 um fingers of the replica sink
xmsinkn lobn shift vss vss sg13_lv_nmos w=11u l=2u ng=11
xmlobpoff lobp pdi vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ quad off in power-down, its drains no longer leak to the Gm pair
xmlobnoff lobn pdi vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* copy the off side at 1/11
xrrepload top repload vss rppd w=3u l=32.8u b=0           $ 11 x R_L
xrrepshift repload repgate vss rppd w=1u l=338.8u b=0     $ 11 x R_s
xmrepsink repgate shift vss vss sg13_lv_nmos w=1u l=2u ng=1

* copy the on quad switch and its Gm fingers
* One 4 um quad finger over five 4 um Gm fingers runs at the density of a held on switch
* (twelve quad fingers over 64 Gm fingers), with its drain at the rail to save a leg.
xmrepquad top repgate rep vss sg13_lv_nmos w=4u l=0.13u ng=1
xmrepgm rep ibgm vss vss sg13_lv_nmos w=20u l=0.26u ng=5  $ gate on the Gm bias, so it tracks M1

* hold the copied Gm drain at 0.28 V
* The target sits between M1's vdsat (0.16 V hot) and the on switch's headroom to vcm.
xrtarget ibt vss vss rppd w=1u l=53.8u b=0                $ 20 uA into 14 kOhm
xmotap otad repsense ibq vdd sg13_lv_pmos w=8u l=1u ng=2  $ PMOS pair, both inputs near 0.28 V
xmotan shift ibt ibq vdd sg13_lv_pmos w=8u l=1u ng=2
xmotad otad otad otafoot vss sg13_lv_nmos w=8u l=1u ng=2  $ 1.25 uA/um keeps vdsat low under the sink gate level
xmotao shift otad otafoot vss sg13_lv_nmos w=8u l=1u ng=2
xmotafoot otafoot pdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xccomp shift vss cap_cmim w=26u l=26u                     $ 1 pF, dominant pole of the servo, 65 deg or more
xmshiftoff shift pdi vss vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends lo_buffer
