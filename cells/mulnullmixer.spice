* mulnullmixer top level

* blocks with the three loops open
* A stability testbench closes two of the loops and probes the third at its join.
.subckt mulnullmixer_open vdd vss rfp rfn lop lon ifp ifn vcm iref pd fast
+ ctap cmsense rep repsense fpf fnf fps fns tailp tailn
xbias vdd vss iref pd pdi pdb ibgm ibcm ibs ibl ibq ibt bias
xlo vdd vss lop lon lobp lobn ibl ibq ibt ibgm pdi pdb rep repsense lo_buffer
xcore vdd vss rfp rfn lobp lobn ifp ifn vcm fps fns ctap cmsense ibgm ibcm ibs pdb tailp tailn mixer_core
xfilter vdd vss vcm ifp ifn fpf fnf fast pdi pdb offset_filter
xwires lobp lobn fpf fnf ibgm ibcm ibs ibl ibq ibt pdi pdb vss top_wires
.ends

* macro with every loop closed
.subckt mulnullmixer vdd vss rfp rfn lop lon ifp ifn vcm iref pd fast
xopen vdd vss rfp rfn lop lon ifp ifn vcm iref pd fast cm cm rep rep fp fn fp fn tailp tailn mulnullmixer_open
.ends
