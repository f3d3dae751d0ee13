pdn power-down current entered from operation, LO running, sequencer clocked
.include benches/include/macro.sp
.include build/flow/wake_sequencer.spice
.param rfpeak=0

* LO running, iref and pd switched at 50 ns
vlop los_p 0 sin(0.8 0.25 2.44g)
vlon los_n 0 sin(0.8 -0.25 2.44g)
iref vdd iref pulse({iref} 0 50n 200p 200p 10 20)
vpd pds 0 pulse(0 {vdd} 50n 200p 200p 10 20)

* routed sequencer on the macro's supply, clocked at 40 MHz through 1 kOhm
vclk clks 0 pulse(0 {vdd} 5n 200p 200p 12.3n 25n)
rclk clks clk 1k
rpdseq pds pdseq 1k
xseq clk pdseq fasts ready vdd 0 wake_sequencer
cready ready 0 10f

xdut vdd 0 rfp rfn lop lon ifp ifn vcm iref pd fast mulnullmixer

* End at 300 ns, because the supply current is settled within 0.3 % from 150 ns on and the sequencer makes every step costly.
* Take at most 20 ps steps, half the run of 10 ps, which read 1.2246 against 1.2248 uA at fast_hot.
.option method=gear
.control
set num_threads=1
save i(vsup)
tran 10p 300n 0 20p
let isup = i(vsup)
wrdata pdn.txt isup
.endc
.end
