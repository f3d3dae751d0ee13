settled output offset of the model, awake with fast low
.include benches/include/model_macro.sp
.param rfpeak=0
vlop los_p 0 dc 1.05
vlon los_n 0 dc 0.55
vpd pds 0 0
vfast fasts 0 0
.control
op
print v(ifp)-v(ifn)
.endc
.end
