noise grouping case with the core extracted
.include noise_extracted_core.spice
.include noise_blocks.spice

vsup vdd 0 1.2
vrfp rfs_p 0 dc 0 ac 0.5
rrfp rfs_p rfp 50
rrfn rfs_n rfn 50
rpd pds pd 1k
xdut vdd 0 rfp rfn ifp ifn pd macro
.end
