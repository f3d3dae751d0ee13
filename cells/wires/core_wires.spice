* mixer core wire loads
* Estimated from the planned floorplan; the drawn core drops this file.
.subckt core_wires rfp rfn lobp lobn ifp ifn fp fn vss
* Gm gate feeds
crfp rfp vss 10f
crfn rfn vss 10f
* quad gate lines, about 100 um each
clobp lobp vss 20f
clobn lobn vss 20f
* outputs to load, injection and filter
cifp ifp vss 20f
cifn ifn vss 20f
* sense pair gates
cfp fp vss 5f
cfn fn vss 5f
.ends
