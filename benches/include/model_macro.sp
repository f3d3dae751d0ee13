* surroundings of the model macro

* supply, reference and next-stage loads
vsup vdd 0 {vdd}
vref vcm 0 {vcm}
iref vdd iref {iref}
cloadp ifp 0 1p
cloadn ifn 0 1p

* RF: two 50 ohm sources, 1 pF coupling
vrfp rfs_p 0 dc 0 ac 0.5 sin(0 {rfpeak} 2.45g)
vrfn rfs_n 0 dc 0 ac 0.5 180 sin(0 {-rfpeak} 2.45g)
rrfp rfs_p rfc_p 50
rrfn rfs_n rfc_n 50
crfp rfc_p rfp 1p
crfn rfc_n rfn 1p

* LO through 50 ohm
rlop los_p lop 50
rlon los_n lon 50

* pd and fast through 1 kOhm
rpd pds pd 1k
rfast fasts fast 1k
