* Behavioural stand-in for the analog loop around sar_logic
* vin is the differential input as one node. The array is ideal and the delays
* follow the bit loop: conv_d 1.5 ns, rdy 3 ns after the latch clock, a 5 ns
* starved delay, and the latch reset 1 ns ahead of rdy falling.
.subckt sar_standin vin smp conv dacp0 dacp1 dacp2 dacp3 dacp4 dacp5 dacp6 dacp7 dacp8
+ dacn0 dacn1 dacn2 dacn3 dacn4 dacn5 dacn6 dacn7 dacn8 rdy cmp

* Sampler and array
Ssample vin hold smp 0 sar_standin_switch
Chold hold 0 1p
.model sar_standin_switch sw vt={vdd/2} vh=0 ron=10 roff=1e12
Bresidue residue 0 v=v(hold) - vref/512*(1*(v(dacp0)-v(dacn0)) + 2*(v(dacp1)-v(dacn1)) + 4*(v(dacp2)-v(dacn2)) + 8*(v(dacp3)-v(dacn3)) + 16*(v(dacp4)-v(dacn4)) + 32*(v(dacp5)-v(dacn5)) + 64*(v(dacp6)-v(dacn6)) + 128*(v(dacp7)-v(dacn7)) + 256*(v(dacp8)-v(dacn8)))/vdd

* Bridges
aconv [conv] [conv_dig] sar_standin_in
.model sar_standin_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
asign [%v(residue)] [sign] sar_standin_sign
.model sar_standin_sign adc_bridge in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12
aout [rdy_dig cmp_dig] [rdy cmp] sar_standin_out
.model sar_standin_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1e-15 t_rise=0.1n t_fall=0.1n

* Latch clock
aconv_late conv_dig conv_late sar_standin_conv_late
.model sar_standin_conv_late d_buffer rise_delay=1.5n fall_delay=0.1n input_load=1e-15
ardy_late rdy_dig rdy_late sar_standin_starved
.model sar_standin_starved d_buffer rise_delay=5n fall_delay=0.2n input_load=1e-15
aclkl [conv_dig conv_late ~rdy_late] clkl sar_standin_and
.model sar_standin_and d_and rise_delay=0.1n fall_delay=0.1n input_load=1e-15

* Latch and ready
alatch sign clkl null null decision decision_n sar_standin_latch
.model sar_standin_latch d_dff clk_delay=0.1n set_delay=0.1n reset_delay=0.1n ic=0
+ rise_delay=0.1n fall_delay=0.1n data_load=1e-15 clk_load=1e-15 set_load=1e-15 reset_load=1e-15
ardy clkl rdy_dig sar_standin_ready
.model sar_standin_ready d_buffer rise_delay=3n fall_delay=1n input_load=1e-15
aheld clkl cmp_window sar_standin_held
.model sar_standin_held d_buffer rise_delay=2.3n fall_delay=1.2n input_load=1e-15
acmp [decision cmp_window] cmp_dig sar_standin_and
.ends sar_standin
