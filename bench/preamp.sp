* dormsar preamp bench on the core

* supplies
Vdd vdd 0 {vdd}
Vcore vddc 0 {vdd}

* bias lines
Ibp vbp 0 {iref}
XMbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ibn vdd vbn {iref}
XMbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* differential input through the source impedance
Vcm cm 0 0.4
Vip ips cm dc 0 ac 0.5
Vin ins cm dc 0 ac 0.5 180
Rsp ips inp 100
Rsn ins inn 100

* conv low and en high keep clkl low, so the preamp drives a latch in reset
Ven en 0 {vdd}
Vconv conv 0 0
Xcore inp inn conv en vbp vbn cmp rdy vddc 0 core
Ccmp cmp 0 10f
Crdy rdy 0 10f

* saturation replicas
* Devices inside the core are renumbered once it is extracted, so vdsat
* comes from copies of the tail and of XMinp in this deck. Their sizes are
* those of circuit/preamp.sp and must follow it. The terminals are held at
* the real devices' voltages through VCVS, which load no core net.
Vrep vddr 0 {vdd}
Ertail rtaild 0 xcore.xpreamp.tail 0 1
XRtail rtaild vbp vddr vddr sky130_fd_pr__pfet_01v8 w=2 l=1 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Erpairg rpairg 0 inp 0 1
Erpairs rpairs 0 xcore.xpreamp.tail 0 1
Erpaird rpaird 0 xcore.pon 0 1
XRpair rpaird rpairg rpairs vddr sky130_fd_pr__pfet_01v8_lvt w=1.75 l=0.5 m=4 mult=4 ad=0.51 as=0.51 pd=4.08 ps=4.08

.control
set filetype=binary

* 0.4 V common mode
op
let outcm = (v(xcore.pop) + v(xcore.pon))/2
let tail = i(ertail)*1e6
set outcm04 = $&outcm
set tailua = $&tail
ac dec 40 1e4 1e10
let vdm = vm(xcore.pop, xcore.pon)
let gain = vdm[0]
let vnorm = vdm/vdm[0]
meas ac bw_cm04 when vnorm=0.7071 fall=1
let ci = abs(imag(i(vip)))/(2*pi*frequency*0.5)
meas ac cin_cm04 find ci at=10e6
set gain04 = $&gain
set bw04 = $&bw_cm04
set cin04 = $&cin_cm04

* 0 V common mode
alter vcm dc=0
op
let outcm = (v(xcore.pop) + v(xcore.pon))/2
set outcm00 = $&outcm
let pairvds = v(xcore.xpreamp.tail) - v(xcore.pon)
let pairvdsat = abs(@m.xrpair.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let pairmargin = pairvds - pairvdsat
set pairmargin00 = $&pairmargin
ac dec 40 1e4 1e10
let vdm = vm(xcore.pop, xcore.pon)
let gain = vdm[0]
let vnorm = vdm/vdm[0]
meas ac bw_cm00 when vnorm=0.7071 fall=1
let ci = abs(imag(i(vip)))/(2*pi*frequency*0.5)
meas ac cin_cm00 find ci at=10e6
set gain00 = $&gain
set bw00 = $&bw_cm00
set cin00 = $&cin_cm00

* headroom with both gates at 0.8 V
alter vcm dc=0.8
op
let tailvds = v(vddc) - v(xcore.xpreamp.tail)
let tailvdsat = abs(@m.xrtail.msky130_fd_pr__pfet_01v8[vdsat])
let pairvds = v(xcore.xpreamp.tail) - v(xcore.pon)
let pairvdsat = abs(@m.xrpair.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let tailmargin = tailvds - tailvdsat
let pairmargin = pairvds - pairvdsat

* figures
let bwmhz = min($bw04, $bw00)/1e6
let cinff = max($cin04, $cin00)*1e15
echo "gain = $gain04"
echo "gain_cm0 = $gain00"
echo "bw_mhz = $&bwmhz"
echo "outcm_v = $outcm04"
echo "outcm_cm0_v = $outcm00"
echo "cin_ff = $&cinff"
echo "tail_ua = $tailua"
echo "tail_margin_v = $&tailmargin"
echo "pair_margin_v = $&pairmargin"
echo "pair_margin_cm0_v = $pairmargin00"
.endc
.end
