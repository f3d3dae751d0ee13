* mulnullmixer top level

* blocks with the three loops open
* A stability testbench closes two of the loops and probes the third at its join.
.subckt mulnullmixer_open vdd vss rfp rfn lop lon ifp ifn vcm iref pd fast
+ ctap cmsense vlo vlofb fpf fnf fps fns
xbias vdd vss iref pd pdi pdb ibgm ibcm ibs ibl bias
xlo vdd vss lop lon lobp lobn vcm ibl pdi pdb vlo vlofb lo_buffer
xcore vdd vss rfp rfn lobp lobn ifp ifn vcm fps fns ctap cmsense ibgm ibcm ibs pdb mixer_core
xfilter vdd vss vcm ifp ifn fpf fnf fast pdi pdb offset_filter
xwires lobp lobn fpf fnf ibgm ibcm ibs ibl pdi pdb vss top_wires
.ends

* macro with every loop closed
.subckt mulnullmixer vdd vss rfp rfn lop lon ifp ifn vcm iref pd fast
xopen vdd vss rfp rfn lop lon ifp ifn vcm iref pd fast cm cm vlo vlo fp fn fp fn mulnullmixer_open
.ends
