* Extracted core for the noise grouping cases: renumbered devices, source and drain in either order,
* the load resistor in two pieces and a floating-net resistor
.subckt mixer_core vdd vss rfp rfn lobp lobn ifp ifn vcm fp fn ctap cmsense ibgm ibcm ibs pdb tailp tailn
X0 vss vss vss vss sg13_lv_nmos ad=2.72p pd=16.68u as=0 ps=0 w=8u l=0.26u
X1 vss rfp tailp vss sg13_lv_nmos w=8u l=0.26u
X2 vdd xsense_gn ifp vdd sg13_lv_pmos w=16u l=1u
X3 ibgm ibgm vss vss sg13_lv_nmos w=8u l=0.26u
X4 xsense_gp xsense_dp vss rppd l=30u w=1u b=0
X5 ifp lobp tailp vss sg13_lv_nmos w=4u l=0.13u
X6 vdd xload_gate ifp vdd sg13_lv_pmos w=10u l=1u
X7 net_n7_103_8 ifp vss rppd l=31u w=2u b=0
X8 net_n7_103_8 ctap vss rppd l=31u w=2u b=0
X9 xsense_dp fp xsense_tail vss sg13_lv_nmos w=16u l=2u
X10 xload_gate vcm xload_tail vss sg13_lv_nmos w=4u l=1u
X11 rfp ibgm vss rppd l=8u w=0.5u b=0
X12 xsense_dp xsense_dp vdd vdd sg13_lv_pmos w=16u l=1u
X13 xload_gate ctap cap_cmim l=26u w=26u
X14 tailn rfn vss vss sg13_lv_nmos w=8u l=0.26u
X15 ifn xsense_gp vdd vdd sg13_lv_pmos w=16u l=1u
X16 ifn xload_gate vdd vdd sg13_lv_pmos w=10u l=1u
X17 xsense_sink ibs vss vss sg13_lv_nmos w=4u l=1u
Cw0 ifp vss 2f
Rfloat0 net_5_72_8 0 1e15
.ends mixer_core
