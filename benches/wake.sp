wake wake from power-down, baseband model with the sequencer through d_cosim
.include benches/include/model_macro.sp
.param rfpeak=0

* The baseband model averages the LO, so the LO pins only need a defined level.
vlop los_p 0 0.8
vlon los_n 0 0.8

* hold pd for 400 ns, then release it between two clock edges
vpd pds 0 pwl(0 {vdd} 400n {vdd} 400.2n 0)

* clock at 40 MHz through 1 kOhm, into the sequencer's pin
vclk clks 0 pulse(0 {vdd} 7n 200p 200p 12.3n 25n)
rclk clks clk 1k
cclk clk 0 5f

* sequencer in Icarus, bridges with their own thresholds, delays and edges
.model threshold adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model driver dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p
.model sequencer d_cosim simulation="ivlng" sim_args=["wake_cosim.vvp"] delay=100p
asense [clk pd] [clk_d pd_d] threshold
asequencer [clk_d pd_d] [fast_d ready_d] sequencer
adrive [fast_d ready_d] [fasts ready] driver
cready ready 0 5f

.control
save v(ifp) v(ifn) v(pd) v(fast) v(ready)
.option interp
tran 0.5n 10.6u 0 0.5n
wrdata wake.txt v(ifp)-v(ifn) v(pd) v(fast) v(ready)
.endc
.end
