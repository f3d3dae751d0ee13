settled output offset of the model with the LO running, awake with fast high
.include benches/include/model_macro.sp
.param rfpeak=0
vlop los_p 0 sin(0.8 0.25 2.44g)
vlon los_n 0 sin(0.8 -0.25 2.44g)
vpd pds 0 0
vfast fasts 0 {vdd}

.control
* The operating point sees the LO at its crossing, so the offset settles from there with fast high.
save v(ifp) v(ifn)
.option interp
tran 102.459p 11.4u 0 20p
let offset = v(ifp) - v(ifn)
meas tran settled avg offset from=11.359016u to=11.4u
let final_offset = settled
print final_offset
.endc
.end
