* Mixer core
.include gm_quad.spice
.include load_cmfb.spice
.include offset_sense.spice

.subckt mixer_core vdd vss rfp rfn lobp lobn ifp ifn vcm fp fn ctap cmsense ibgm ibcm ibs pdb tailp tailn
xgm rfp rfn lobp lobn ifp ifn ibgm vss tailp tailn gm_quad
xload vdd vss ifp ifn vcm ctap cmsense ibcm pdb load_cmfb
xsense vdd vss fp fn ifp ifn ibs pdb offset_sense
.ends mixer_core
