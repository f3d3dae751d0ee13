* Two-level netlist for the operating-point tests

.subckt pair vdd vss inp out pdb
xload out bias vdd vdd sg13_lv_pmos w=10u l=1u ng=2  ; load
xinject out
+ inj vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xinput out inp tail vss sg13_lv_nmos w=8u l=0.5u ng=2 $ input
xfoot tail pdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xbias bias bias vss rppd w=1u l=10u b=0
.ends pair

.subckt top vdd vss a b pdb
xleft vdd vss a ifp pdb pair
xright vdd vss b ifn pdb pair
.ends top
