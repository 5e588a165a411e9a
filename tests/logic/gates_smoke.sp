* sar_logic kit cells around a behavioural bit loop
* expect code 613 valid_e2 0 valid_e3 1
.param vdd=1.8 vref=0.8 code_in=613
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include @ROOT@/build/logic/sar_gates.spice
.include @ROOT@/tests/logic/standin.sp

Vvdd vdd 0 {vdd}
* A 110 ns clock leaves 15 ns of tracking, which keeps the gate-level run short.
Vclk clk 0 pulse(0 {vdd} 30n 0.1n 0.1n 54.9n 110n)
Ven en 0 pwl(0 0 10n 0 10.1n {vdd})
* Input at the centre of code_in
Vin vin 0 {((code_in + 0.5)/512 - 1)*vref}

Xlogic clk en rdy cmp smp conv dacp0 dacp1 dacp2 dacp3 dacp4 dacp5 dacp6 dacp7 dacp8
+ dacn0 dacn1 dacn2 dacn3 dacn4 dacn5 dacn6 dacn7 dacn8 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 valid vdd 0 sar_logic
Xloop vin smp conv dacp0 dacp1 dacp2 dacp3 dacp4 dacp5 dacp6 dacp7 dacp8
+ dacn0 dacn1 dacn2 dacn3 dacn4 dacn5 dacn6 dacn7 dacn8 rdy cmp sar_standin

.options interp
.save clk en smp conv valid dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dacp8
.control
set num_threads=1
tran 0.05n 358n
* E1 is at 30 ns, so E2's code is read just before 250 ns and E3's before 360 ns.
meas tran dout0 find v(dout0) at=355n
meas tran dout1 find v(dout1) at=355n
meas tran dout2 find v(dout2) at=355n
meas tran dout3 find v(dout3) at=355n
meas tran dout4 find v(dout4) at=355n
meas tran dout5 find v(dout5) at=355n
meas tran dout6 find v(dout6) at=355n
meas tran dout7 find v(dout7) at=355n
meas tran dout8 find v(dout8) at=355n
meas tran dout9 find v(dout9) at=355n
let code = 1*(dout0 gt 0.9) + 2*(dout1 gt 0.9) + 4*(dout2 gt 0.9) + 8*(dout3 gt 0.9) + 16*(dout4 gt 0.9) + 32*(dout5 gt 0.9) + 64*(dout6 gt 0.9) + 128*(dout7 gt 0.9) + 256*(dout8 gt 0.9) + 512*(dout9 gt 0.9)
meas tran valid_e2_level find v(valid) at=245n
meas tran valid_e3_level find v(valid) at=355n
let valid_e2 = valid_e2_level gt 0.9
let valid_e3 = valid_e3_level gt 0.9
meas tran conv_start when v(conv)=0.9 rise=2
meas tran conv_end when v(conv)=0.9 fall=2
meas tran smp_rise when v(smp)=0.9 rise=3
meas tran dac_clear when v(dacp8)=0.9 fall=2
echo "code = $&code"
echo "valid_e2 = $&valid_e2"
echo "valid_e3 = $&valid_e3"
let conversion_ns = 1e9*(conv_end - conv_start)
let clear_to_smp_ns = 1e9*(smp_rise - dac_clear)
echo "conversion_ns = $&conversion_ns"
echo "clear_to_smp_ns = $&clear_to_smp_ns"
.endc
.end
