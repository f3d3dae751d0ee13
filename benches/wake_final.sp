wake_final settled output offset of the baseband model, awake
.include benches/include/model_macro.sp
.param rfpeak=0
vlop los_p 0 0.8
vlon los_n 0 0.8
vpd pds 0 0
vfast fasts 0 {vdd}

.control
* No current flows in the filter at DC, so the operating point is the settled loop.
op
let final_offset = v(ifp) - v(ifn)
print final_offset
.endc
.end
