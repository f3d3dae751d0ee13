wake_lo_final settled output offset of the model with the LO running, awake with fast high
.include benches/include/model_macro.sp
.param rfpeak=0
vlop los_p 0 sin(0.8 0.25 2.44g 0 0 90)
vlon los_n 0 sin(0.8 -0.25 2.44g 0 0 90)
vpd pds 0 0
vfast fasts 0 {vdd}

.control
* Start the LO at its peak, so the operating point is the held one and the offset starts
* close to its settled value. The run holds more than six fast time constants at slow_cold.
save v(ifp) v(ifn)
.option interp
tran 102.459p 8u 0 20p
let offset = v(ifp) - v(ifn)
meas tran settled avg offset from=7.959016u to=8u
let final_offset = settled
print final_offset
.endc
.end
