model_open held-LO core with the offset loop open, and the filter alone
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

* gain from the Gm gates and the filter responses
ac dec 20 1 100meg
let gain = (v(ifp) - v(ifn)) / (v(rfp) - v(rfn))
let slow = (v(slowp) - v(slown)) / (v(filterp) - v(filtern))
let fast = (v(fastp) - v(fastn)) / (v(filterp) - v(filtern))
wrdata model_gain.txt gain
wrdata model_filter.txt slow fast

* output impedance from a differential current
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
