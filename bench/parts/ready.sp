* dormsar latch and ready detector part bench, a design aid with no row

.include circuit/latch.sp
.include circuit/ready.sp

* supplies and bias
Vdd vdd 0 {vdd}
Ibn vdd vbn {iref}
XMbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* latch inputs through the preamp's output resistance, outp wins then outn wins
Vcm cm 0 0.25
Vdiff ips cm pwl(0 0.5m 9n 0.5m 9.5n -0.5m)
Rip ips lip 20k
Rin cm lin 20k
Cip lip 0 5f
Cin lin 0 5f

* latch clock, two decisions
Vclk clks 0 pulse(0 {vdd} 2n 0.1n 0.1n 5n 10n)
Rclk clks clkl 200

* latch and ready detector, loaded by the register
Xlatch lip lin clkl outp outn vdd 0 latch
Xready outp outn cmp rdy vbn vdd 0 ready
Cw_outp outp 0 3f
Cw_outn outn 0 3f
Ccmp cmp 0 10f
Crdy rdy 0 10f

.control
set filetype=binary
save v(vdd) v(cmp) v(rdy) v(outp) v(outn)
tran 5p 20n
let vd = v(vdd)[0]
let mid = vd/2
meas tran cmp_rise when v(cmp)=mid rise=1
meas tran cmp_fall when v(cmp)=mid fall=1
meas tran rdy_first when v(rdy)=mid rise=1
meas tran rdy_second when v(rdy)=mid rise=2
meas tran outp_rise when v(outp)=mid rise=1
meas tran outn_rise when v(outn)=mid rise=1
meas tran cmp_peak max v(cmp) from=12n to=17n
let lagrise = (rdy_first - cmp_rise)*1e9
let lagfall = (rdy_second - cmp_fall)*1e9
let lagmin = min(lagrise, lagfall)
let readyp = (rdy_first - outp_rise)*1e9
let readyn = (rdy_second - outn_rise)*1e9
let ready = max(readyp, readyn)

* figures
echo "lag_rise_ns = $&lagrise"
echo "lag_fall_ns = $&lagfall"
echo "lag_min_ns = $&lagmin"
echo "ready_ns = $&ready"
.endc
.end
