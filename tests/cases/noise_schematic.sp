noise grouping case with the core as a schematic
.subckt gm_quad rfp rfn lobp lobn ifp ifn ibgm vss tailp tailn
xmr ibgm ibgm vss vss sg13_lv_nmos w=32u l=0.26u ng=4
xrgp ibgm rfp vss rppd w=0.5u l=8u b=0
xm1a tailp rfp vss vss sg13_lv_nmos w=32u l=0.26u ng=4
xm2a tailn rfn vss vss sg13_lv_nmos w=32u l=0.26u ng=4
xm3 ifp lobp tailp vss sg13_lv_nmos w=48u l=0.13u ng=12
.ends gm_quad

.subckt load_cmfb vdd vss ifp ifn vcm ctap cmsense ibcm pdb
xp1a ifp gate vdd vdd sg13_lv_pmos w=50u l=1u ng=5
xp2a ifn gate vdd vdd sg13_lv_pmos w=50u l=1u ng=5
xrlp ifp ctap vss rppd w=2u l=62u b=0
xmref gate vcm tail vss sg13_lv_nmos w=8u l=1u ng=2
xcc gate ctap cap_cmim w=26u l=26u
.ends load_cmfb

.subckt offset_sense vdd vss fp fn ifp ifn ibs pdb
xmt1 sink ibs vss vss sg13_lv_nmos w=8u l=1u ng=2
xm10a dp fp tail vss sg13_lv_nmos w=32u l=2u ng=2
xp7 dp dp vdd vdd sg13_lv_pmos w=32u l=1u ng=2
xrgp dp gp vss rppd w=1u l=30u
xp5a ifn gp vdd vdd sg13_lv_pmos w=32u l=1u ng=2
xp6a ifp gn vdd vdd sg13_lv_pmos
+ w=32u l=1u ng=2
.ends offset_sense

.subckt mixer_core vdd vss rfp rfn lobp lobn ifp ifn vcm fp fn ctap cmsense ibgm ibcm ibs pdb tailp tailn
xgm rfp rfn lobp lobn ifp ifn ibgm vss tailp tailn gm_quad
xload vdd vss ifp ifn vcm ctap cmsense ibcm pdb load_cmfb
xsense vdd vss fp fn ifp ifn ibs pdb offset_sense
.ends mixer_core

.include noise_blocks.spice

vsup vdd 0 1.2
vrfp rfs_p 0 dc 0 ac 0.5
rrfp rfs_p rfp 50
rrfn rfs_n rfn 50
rpd pds pd 1k
xdut vdd 0 rfp rfn ifp ifn pd macro

.control
noise v(ifp,ifn) vrfp lin 3 9meg 11meg 1
.endc
.end
