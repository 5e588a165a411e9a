* dormsar power-down current, enable low, clock running, logic as kit cells
.include circuit/dormsar.sp
.include build/logic/sar_gates.spice

* supplies and reference
Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 10

* bias current from a PMOS mirror at the vdda level; the mirror has its own source so that
* its reference branch is the bench's and is not counted in the macro's pins
Vbench vbench 0 {vdd}
Iref mirror 0 {iref}
XMmirror mirror mirror vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMfeed ibias_feed mirror vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vibias ibias_feed ibias 0

* clock and enable
Vclk clk_source 0 pulse(0 {vdd} 100n 0.5n 0.5n 99.5n 200n)
Rclk clk_source clk 50
Ven en_source 0 0
Ren en_source en 50

* near-Nyquist full-scale input through 100 ohm per side
Vinp inp_source 0 sin(0.4 0.4 2.03125meg 0 0 -62.5)
Vinn inn_source 0 sin(0.4 -0.4 2.03125meg 0 0 -62.5)
Rinp inp_source vinp 100
Rinn inn_source vinn 100

Xdut vinp vinn vref ibias clk en dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 valid
+ vdda vddd 0 dormsar
Cload0 dout0 0 10f
Cload1 dout1 0 10f
Cload2 dout2 0 10f
Cload3 dout3 0 10f
Cload4 dout4 0 10f
Cload5 dout5 0 10f
Cload6 dout6 0 10f
Cload7 dout7 0 10f
Cload8 dout8 0 10f
Cload9 dout9 0 10f
Cloadv valid 0 10f

.save i(vvdda) i(vvddd) i(vref) i(vibias)
.tran 0.1n 1.2u

.control
run
* Power-down state settles in the first period; average the next whole periods.
meas tran ianalog avg i(vvdda) from=200n to=1200n
meas tran idigital avg i(vvddd) from=200n to=1200n
meas tran ireference avg i(vref) from=200n to=1200n
meas tran ibiaspin avg i(vibias) from=200n to=1200n
let analog_ua = -ianalog * 1e6
let digital_ua = -idigital * 1e6
let reference_ua = -ireference * 1e6
let bias_ua = ibiaspin * 1e6
let current_ua = analog_ua + digital_ua + reference_ua + bias_ua
echo "analog_ua = $&analog_ua"
echo "digital_ua = $&digital_ua"
echo "reference_ua = $&reference_ua"
echo "bias_ua = $&bias_ua"
echo "current_ua = $&current_ua"
.endc
.end
