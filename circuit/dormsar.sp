* dormsar top level
* The leaf cells (sampler, cdac, core, bias) and one view of sar_logic are included by the deck.

.subckt dormsar vinp vinn vref ibias clk en
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 valid vdda vddd vss

* samplers
Xsamplep vinp topp smp vdda vss sampler
Xsamplen vinn topn smp vdda vss sampler

* capacitor arrays
Xcdacp topp dacp0 dacp1 dacp2 dacp3 dacp4 dacp5 dacp6 dacp7 dacp8 vref vss cdac
Xcdacn topn dacn0 dacn1 dacn2 dacn3 dacn4 dacn5 dacn6 dacn7 dacn8 vref vss cdac

* comparator and bit loop
Xcore topp topn conv en vbp vbn cmp rdy vdda vss core

* bias
Xbias ibias en vbp vbn vdda vss bias

* logic
Xlogic clk en rdy cmp smp conv
+ dacp0 dacp1 dacp2 dacp3 dacp4 dacp5 dacp6 dacp7 dacp8
+ dacn0 dacn1 dacn2 dacn3 dacn4 dacn5 dacn6 dacn7 dacn8
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 valid vddd vss
+ sar_logic

* wire load estimates
* Top plates run from the arrays to the core across the macro, about 150 um of metal 3.
Cw_topp topp vss 6f
Cw_topn topn vss 6f
Cw_smp smp vss 20f
Cw_conv conv vss 10f
Cw_cmp cmp vss 8f
Cw_rdy rdy vss 12f
Cw_vbp vbp vss 20f
Cw_vbn vbn vss 20f
* DAC control lines cross from the logic to the drivers, about 100 um each.
Cw_dacp0 dacp0 vss 10f
Cw_dacp1 dacp1 vss 10f
Cw_dacp2 dacp2 vss 10f
Cw_dacp3 dacp3 vss 10f
Cw_dacp4 dacp4 vss 10f
Cw_dacp5 dacp5 vss 10f
Cw_dacp6 dacp6 vss 10f
Cw_dacp7 dacp7 vss 10f
Cw_dacp8 dacp8 vss 10f
Cw_dacn0 dacn0 vss 10f
Cw_dacn1 dacn1 vss 10f
Cw_dacn2 dacn2 vss 10f
Cw_dacn3 dacn3 vss 10f
Cw_dacn4 dacn4 vss 10f
Cw_dacn5 dacn5 vss 10f
Cw_dacn6 dacn6 vss 10f
Cw_dacn7 dacn7 vss 10f
Cw_dacn8 dacn8 vss 10f
.ends dormsar
