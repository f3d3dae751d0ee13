* Bias mirrors and power-down buffers

.subckt bias vdd vss iref pd pdi pdb ibgm ibcm ibs ibl ibq ibt

* buffer power-down
xinvinn pdn pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1      $ small load on the 1 kOhm pd input
xinvinp pdn pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xinvpdin pdi pdn vss vss sg13_lv_nmos w=2u l=0.13u ng=1    $ 0.2 ns into 200 fF
xinvpdip pdi pdn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xinvpdbn pdb pdi vss vss sg13_lv_nmos w=2u l=0.13u ng=1    $ 0.2 ns into 200 fF
xinvpdbp pdb pdi vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* mirror the reference
* Both legs are self-cascoded. The wide lower device sits at a few tens of mV,
* so the mirror leg does not see the 0.1 to 0.3 V drain mismatch.
xmref iref iref refmid vss sg13_lv_nmos w=8u l=1u ng=2          $ 2.5 uA/um upper half, 8 um2 for matching (gm/ID table, L 1)
xmrefbottom refmid iref reffoot vss sg13_lv_nmos w=32u l=1u ng=8  $ 4 x wider, about 25 mV vds
xmreffoot reffoot pdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1      $ 15 mV drop, matched in the mirror leg
xmrefoff iref pdi vss vss sg13_lv_nmos w=1u l=0.13u ng=1          $ keeps iref from floating once the bench gates it off
xmmirror pgate iref mirrormid vss sg13_lv_nmos w=8u l=1u ng=2     $ 1:1 copy of the reference
xmmirrorbottom mirrormid iref mirrorfoot vss sg13_lv_nmos w=32u l=1u ng=8
xmmirrorfoot mirrorfoot pdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ stacks the leg off, long-L NMOS leaks 10 nA/um at fast_hot

* source the outputs
xmpdiode pgate pgate vdd vdd sg13_lv_pmos w=10u l=1u ng=2   $ 2 uA/um, gm/ID 10, vsg 0.62 V at slow_cold (gm/ID table, L 1)
xmpoff pgate pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmpgm ibgm pgate vdd vdd sg13_lv_pmos w=70u l=1u ng=14      $ 7 units, 140 uA into the one-unit Gm replica
xmpcm ibcm pgate vdd vdd sg13_lv_pmos w=10u l=1u ng=2       $ 1:1, 20 uA
xmps ibs pgate vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xmpl ibl pgate vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xmpq ibq pgate vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xmpt ibt pgate vdd vdd sg13_lv_pmos w=10u l=1u ng=2

* clamp the outputs in power-down
xmgmoff ibgm pdi vss vss sg13_lv_nmos w=1u l=0.13u ng=1     $ 1 kOhm on, clamps the receiving diode to vss
xmcmoff ibcm pdi vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmsoff ibs pdi vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmloff ibl pdi vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmqoff ibq pdi vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmtoff ibt pdi vss vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends bias
