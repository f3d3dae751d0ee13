* top-level wire loads
* Estimated routing between the core, the filter, the LO buffer and the bias.
.subckt top_wires lobp lobn fp fn ibgm ibcm ibs ibl ibq ibt pdi pdb vss
* LO buffer to core edge
clobp lobp vss 15f
clobn lobn vss 15f
* filter to core
cfp fp vss 10f
cfn fn vss 10f
* bias current lines
cibgm ibgm vss 10f
cibcm ibcm vss 10f
cibs ibs vss 10f
cibl ibl vss 10f
cibq ibq vss 10f
cibt ibt vss 10f
* power-down rails, across the macro
cpdi pdi vss 60f
cpdb pdb vss 60f
.ends
