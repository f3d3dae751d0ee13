* mixer core
.subckt mixer_core vdd vss rfp rfn lobp lobn ifp ifn vcm fp fn ctap cmsense ibgm ibcm ibs pdb
xgm rfp rfn lobp lobn ifp ifn ibgm vss gm_quad
xload vdd vss ifp ifn vcm ctap cmsense ibcm pdb load_cmfb
xsense vdd vss fp fn ifp ifn ibs pdb offset_sense
xwires rfp rfn lobp lobn ifp ifn fp fn vss core_wires
.ends
