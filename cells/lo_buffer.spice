* LO buffer with servo-held quad gate level

.subckt lo_buffer vdd vss lop lon lobp lobn ibl ibq ibt ibgm pdi pdb rep repsense

* mirror the bias into the tails
xmbias ibl ibl biasfoot vss sg13_lv_nmos w=4u l=0.5u ng=1
xmbiasfoot biasfoot pdb vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1
xmbiasoff ibl pdi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmtail tail ibl tailfoot vss sg13_lv_nmos w=330u l=0.5u ng=66
xmtailfoot tailfoot pdb vss vss sg13_lv_nmos w=132u l=0.13u ng=24

* switch the LO
xmtop top pdi vdd vdd sg13_lv_pmos w=120u l=0.2u ng=24
xmlop bufn lop tail vss sg13_lv_nmos w=36u l=0.13u ng=12
xmlon bufp lon tail vss sg13_lv_nmos w=36u l=0.13u ng=12
xrloadp top bufp vss rppd w=3u l=2.98u b=0
xrloadn top bufn vss rppd w=3u l=2.98u b=0

* shift the level to the quad gates
xrshiftp bufp lobp vss rppd w=1u l=30.8u b=0
xrshiftn bufn lobn vss rppd w=1u l=30.8u b=0
xcshiftp bufp lobp cap_cmim w=36u l=36u
xcshiftn bufn lobn cap_cmim w=36u l=36u
xmsinkp lobp shift vss vss sg13_lv_nmos w=11u l=2u ng=11
xmsinkn lobn shift vss vss sg13_lv_nmos w=11u l=2u ng=11
xmlobpoff lobp pdi vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmlobnoff lobn pdi vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* copy the off side at 1/11
xrrepload top repload vss rppd w=3u l=32.8u b=0
xrrepshift repload repgate vss rppd w=1u l=338.8u b=0
xmrepsink repgate shift vss vss sg13_lv_nmos w=1u l=2u ng=1

* copy the on quad switch and its Gm fingers
xmrepquad top repgate rep vss sg13_lv_nmos w=4u l=0.13u ng=1
xmrepgm rep ibgm vss vss sg13_lv_nmos w=20u l=0.26u ng=5

* hold the copied Gm drain at 0.28 V
xrtarget ibt vss vss rppd w=1u l=53.8u b=0
xmotap otad repsense ibq vdd sg13_lv_pmos w=8u l=1u ng=2
xmotan shift ibt ibq vdd sg13_lv_pmos w=8u l=1u ng=2
xmotad otad otad otafoot vss sg13_lv_nmos w=8u l=1u ng=2
xmotao shift otad otafoot vss sg13_lv_nmos w=8u l=1u ng=2
xmotafoot otafoot pdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xccomp shift vss cap_cmim w=26u l=26u
xmshiftoff shift pdi vss vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends lo_buffer
