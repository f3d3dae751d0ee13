* Mixer core wire loads

* Schematic stand-in for the drawn core. Where mixer_core is extracted, sign-off
* drops this copy by name, and its wire loads go with it.
.subckt mixer_core vdd vss rfp rfn lobp lobn ifp ifn vcm fp fn ctap cmsense ibgm ibcm ibs pdb tailp tailn
xgm rfp rfn lobp lobn ifp ifn ibgm vss tailp tailn gm_quad
xload vdd vss ifp ifn vcm ctap cmsense ibcm pdb load_cmfb
xsense vdd vss fp fn ifp ifn ibs pdb offset_sense
xwires rfp rfn lobp lobn ifp ifn fp fn tailp tailn vss core_wires
.ends mixer_core

* estimate from the planned floorplan
.subckt core_wires rfp rfn lobp lobn ifp ifn fp fn tailp tailn vss
* Gm gate feeds
crfp rfp vss 10f
crfn rfn vss 10f
* quad gate lines across the quad, about 150 um each
clobp lobp vss 30f
clobn lobn vss 30f
* Gm drains to quad sources, spanning the Gm common centroid
ctailp tailp vss 60f
ctailn tailn vss 60f
* outputs to load, injection and filter
cifp ifp vss 20f
cifn ifn vss 20f
* sense pair gates
cfp fp vss 5f
cfn fn vss 5f
.ends core_wires
