offset, operating point with the LO held in each phase
.include benches/include/macro.sp
.param rfpeak=0
vlop los_p 0 dc 1.05
vlon los_n 0 dc 0.55
iref vdd iref {iref}
vpd pds 0 0
vfast fasts 0 0
xdut vdd 0 rfp rfn lop lon ifp ifn vcm iref pd fast mulnullmixer
.control
* sum every instance of the loads P1/P2 and the injection mirrors P6/P5
op
let vout = v(ifp) - v(ifn)
let loadp = @n.xdut.xopen.xcore.xload.xp1a.nsg13_lv_pmos[ids] + @n.xdut.xopen.xcore.xload.xp1b.nsg13_lv_pmos[ids] + @n.xdut.xopen.xcore.xload.xp1c.nsg13_lv_pmos[ids] + @n.xdut.xopen.xcore.xload.xp1d.nsg13_lv_pmos[ids]
let loadn = @n.xdut.xopen.xcore.xload.xp2a.nsg13_lv_pmos[ids] + @n.xdut.xopen.xcore.xload.xp2b.nsg13_lv_pmos[ids] + @n.xdut.xopen.xcore.xload.xp2c.nsg13_lv_pmos[ids] + @n.xdut.xopen.xcore.xload.xp2d.nsg13_lv_pmos[ids]
let injp = @n.xdut.xopen.xcore.xsense.xp6a.nsg13_lv_pmos[ids] + @n.xdut.xopen.xcore.xsense.xp6b.nsg13_lv_pmos[ids] + @n.xdut.xopen.xcore.xsense.xp6c.nsg13_lv_pmos[ids] + @n.xdut.xopen.xcore.xsense.xp6d.nsg13_lv_pmos[ids] + @n.xdut.xopen.xcore.xsense.xp6e.nsg13_lv_pmos[ids] + @n.xdut.xopen.xcore.xsense.xp6f.nsg13_lv_pmos[ids] + @n.xdut.xopen.xcore.xsense.xp6g.nsg13_lv_pmos[ids] + @n.xdut.xopen.xcore.xsense.xp6h.nsg13_lv_pmos[ids] + @n.xdut.xopen.xcore.xsense.xp6i.nsg13_lv_pmos[ids] + @n.xdut.xopen.xcore.xsense.xp6j.nsg13_lv_pmos[ids] + @n.xdut.xopen.xcore.xsense.xp6k.nsg13_lv_pmos[ids]
let injn = @n.xdut.xopen.xcore.xsense.xp5a.nsg13_lv_pmos[ids] + @n.xdut.xopen.xcore.xsense.xp5b.nsg13_lv_pmos[ids] + @n.xdut.xopen.xcore.xsense.xp5c.nsg13_lv_pmos[ids] + @n.xdut.xopen.xcore.xsense.xp5d.nsg13_lv_pmos[ids] + @n.xdut.xopen.xcore.xsense.xp5e.nsg13_lv_pmos[ids] + @n.xdut.xopen.xcore.xsense.xp5f.nsg13_lv_pmos[ids] + @n.xdut.xopen.xcore.xsense.xp5g.nsg13_lv_pmos[ids] + @n.xdut.xopen.xcore.xsense.xp5h.nsg13_lv_pmos[ids] + @n.xdut.xopen.xcore.xsense.xp5i.nsg13_lv_pmos[ids] + @n.xdut.xopen.xcore.xsense.xp5j.nsg13_lv_pmos[ids] + @n.xdut.xopen.xcore.xsense.xp5k.nsg13_lv_pmos[ids]
alter vlop dc=0.55
alter vlon dc=1.05
op
let vout = v(ifp) - v(ifn)
let loadp = @n.xdut.xopen.xcore.xload.xp1a.nsg13_lv_pmos[ids] + @n.xdut.xopen.xcore.xload.xp1b.nsg13_lv_pmos[ids] + @n.xdut.xopen.xcore.xload.xp1c.nsg13_lv_pmos[ids] + @n.xdut.xopen.xcore.xload.xp1d.nsg13_lv_pmos[ids]
let loadn = @n.xdut.xopen.xcore.xload.xp2a.nsg13_lv_pmos[ids] + @n.xdut.xopen.xcore.xload.xp2b.nsg13_lv_pmos[ids] + @n.xdut.xopen.xcore.xload.xp2c.nsg13_lv_pmos[ids] + @n.xdut.xopen.xcore.xload.xp2d.nsg13_lv_pmos[ids]
let injp = @n.xdut.xopen.xcore.xsense.xp6a.nsg13_lv_pmos[ids] + @n.xdut.xopen.xcore.xsense.xp6b.nsg13_lv_pmos[ids] + @n.xdut.xopen.xcore.xsense.xp6c.nsg13_lv_pmos[ids] + @n.xdut.xopen.xcore.xsense.xp6d.nsg13_lv_pmos[ids] + @n.xdut.xopen.xcore.xsense.xp6e.nsg13_lv_pmos[ids] + @n.xdut.xopen.xcore.xsense.xp6f.nsg13_lv_pmos[ids] + @n.xdut.xopen.xcore.xsense.xp6g.nsg13_lv_pmos[ids] + @n.xdut.xopen.xcore.xsense.xp6h.nsg13_lv_pmos[ids] + @n.xdut.xopen.xcore.xsense.xp6i.nsg13_lv_pmos[ids] + @n.xdut.xopen.xcore.xsense.xp6j.nsg13_lv_pmos[ids] + @n.xdut.xopen.xcore.xsense.xp6k.nsg13_lv_pmos[ids]
let injn = @n.xdut.xopen.xcore.xsense.xp5a.nsg13_lv_pmos[ids] + @n.xdut.xopen.xcore.xsense.xp5b.nsg13_lv_pmos[ids] + @n.xdut.xopen.xcore.xsense.xp5c.nsg13_lv_pmos[ids] + @n.xdut.xopen.xcore.xsense.xp5d.nsg13_lv_pmos[ids] + @n.xdut.xopen.xcore.xsense.xp5e.nsg13_lv_pmos[ids] + @n.xdut.xopen.xcore.xsense.xp5f.nsg13_lv_pmos[ids] + @n.xdut.xopen.xcore.xsense.xp5g.nsg13_lv_pmos[ids] + @n.xdut.xopen.xcore.xsense.xp5h.nsg13_lv_pmos[ids] + @n.xdut.xopen.xcore.xsense.xp5i.nsg13_lv_pmos[ids] + @n.xdut.xopen.xcore.xsense.xp5j.nsg13_lv_pmos[ids] + @n.xdut.xopen.xcore.xsense.xp5k.nsg13_lv_pmos[ids]
setplot new
let phase = vector(2)
setscale phase
let vout = vector(2)
let loadp = vector(2)
let loadn = vector(2)
let injp = vector(2)
let injn = vector(2)
let vout[0] = op1.vout
let vout[1] = op2.vout
let loadp[0] = op1.loadp
let loadp[1] = op2.loadp
let loadn[0] = op1.loadn
let loadn[1] = op2.loadn
let injp[0] = op1.injp
let injp[1] = op2.injp
let injn[0] = op1.injn
let injn[1] = op2.injn
wrdata offset.txt vout loadp loadn injp injn
.endc
.end
