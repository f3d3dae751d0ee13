* Blocks around the core for the noise grouping cases

.subckt lo_buffer vdd vss lobp lobn pd
xrload vdd lobp vss rppd w=3u l=3u b=0
xtail lobp pd vss vss sg13_lv_nmos w=8u l=0.13u ng=2
.ends lo_buffer

.subckt offset_filter ifp ifn fp fn
xrp ifp fp vss rhigh w=0.5u l=100u
.ends offset_filter

.subckt macro vdd vss rfp rfn ifp ifn pd
xcore vdd vss rfp rfn lobp lobn ifp ifn vcm fp fn cm cm ibgm ibcm ibs pdb tailp tailn mixer_core
xlo vdd vss lobp lobn pd lo_buffer
xfilter ifp ifn fp fn offset_filter
.ends macro
