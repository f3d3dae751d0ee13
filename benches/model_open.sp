model_open held-LO core with the offset loop open, the Gm pair alone, and the filter alone
.include benches/include/macro.sp
.param rfpeak=0
vlop los_p 0 dc 1.05
vlon los_n 0 dc 0.55
iref vdd iref {iref}
vpd pds 0 0
vfast fasts 0 0

* open the offset loop above a few uHz
* The loop stays closed at DC through the inductors, so the core keeps its nulled operating point.
lbreakp fpf fps 1g
lbreakn fnf fns 1g
cdrivep fps sensep 1
cdriven fns sensen 1
vsensep sensep 0 dc 0 ac 0
vsensen sensen 0 dc 0 ac 0 180

* differential test current into the outputs
iinjectp 0 ifp dc 0 ac 0
iinjectn 0 ifn dc 0 ac 0 180

* hold the Gm drains at AC for the Gm pair alone
* The capacitors block DC, so the operating point stays the held one. They are made large only
* for the Gm run, because a held drain would also hold the quad's sources in the output runs.
choldp tailp holdp 1a
choldn tailn holdn 1a
vholdp holdp 0 0
vholdn holdn 0 0
xdut vdd 0 rfp rfn lop lon ifp ifn vcm iref pd fast cm cm rep rep fpf fnf fps fns tailp tailn mulnullmixer_open

* filter alone with fast low and high
vfilterp filterp vcm dc 0 ac 0.5
vfiltern filtern vcm dc 0 ac 0.5 180
xslow vdd 0 vcm filterp filtern slowp slown 0 0 vdd offset_filter
xfast vdd 0 vcm filterp filtern fastp fastn vdd 0 vdd offset_filter

* filter alone with its outputs tied, for the resistance
vresistp resistp vcm dc 10m
vresistn resistn vcm dc -10m
xresist vdd 0 vcm resistp resistn tied tied 0 0 vdd offset_filter

.control
op
let filter_current = i(vresistp)
let output_offset = v(ifp) - v(ifn)
print filter_current output_offset v(rfp)

* Gm drain current from the Gm gates, drains held, and the filter responses
alter choldp 1
alter choldn 1
ac dec 40 1meg 10g
let transconductance = (i(vholdp) - i(vholdn)) / (v(rfp) - v(rfn))
wrdata model_gm.txt transconductance
ac dec 20 1 100meg
let slow = (v(slowp) - v(slown)) / (v(filterp) - v(filtern))
let fast = (v(fastp) - v(fastn)) / (v(filterp) - v(filtern))
wrdata model_filter.txt slow fast

* output impedance from a differential current, drains free
alter choldp 1a
alter choldn 1a
alter @vrfp[acmag]=0
alter @vrfn[acmag]=0
alter @iinjectp[acmag]=1
alter @iinjectn[acmag]=1
ac dec 20 1 100meg
let impedance = (v(ifp) - v(ifn)) / 2
wrdata model_impedance.txt impedance

* loop gain from the sense inputs
alter @iinjectp[acmag]=0
alter @iinjectn[acmag]=0
alter @vsensep[acmag]=0.5
alter @vsensen[acmag]=0.5
ac dec 20 1 100meg
let sense = (v(ifp) - v(ifn)) / (v(fps) - v(fns))
wrdata model_sense.txt sense
.endc
.end
