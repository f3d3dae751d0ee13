settled output offset of the model, awake with fast low
.include benches/include/model_macro.sp
vpd pds 0 0
vfast fasts 0 0
.control
op
print v(ifp)-v(ifn)
.endc
.end
