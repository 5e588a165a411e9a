* dormsar preamp part bench, a design aid with no row

.include circuit/preamp.sp
.include circuit/latch.sp

* supplies and bias
Vdd vdd 0 {vdd}
Vpre vddp 0 {vdd}
Ibp vbp 0 {iref}
XMbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* differential input through the source impedance
Vcm cm 0 0.4
Vip ips cm dc 0 ac 0.5
Vin ins cm dc 0 ac 0.5 180
Rsp ips inp 100
Rsn ins inn 100

* preamp loaded by a latch in reset
Xdut inp inn outp outn vbp vddp 0 preamp
Xload outp outn clkl lp ln vdd 0 latch
Vclk clkl 0 0

.control
set filetype=binary

* 0.4 V common mode
op
let outcm = (v(outp)+v(outn))/2
let tail = -i(vpre)*1e6
set outcm04 = $&outcm
set tailua = $&tail
ac dec 40 1e4 1e10
let vdm = vm(outp,outn)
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
let outcm = (v(outp)+v(outn))/2
set outcm00 = $&outcm
let pairvds = @m.xdut.xminp.msky130_fd_pr__pfet_01v8_lvt[vds]
let pairvdsat = @m.xdut.xminp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let pairmargin = pairvds - pairvdsat
set pairmargin00 = $&pairmargin
ac dec 40 1e4 1e10
let vdm = vm(outp,outn)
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
let tailvds = @m.xdut.xmtail.msky130_fd_pr__pfet_01v8[vds]
let tailvdsat = @m.xdut.xmtail.msky130_fd_pr__pfet_01v8[vdsat]
let pairvds = @m.xdut.xminp.msky130_fd_pr__pfet_01v8_lvt[vds]
let pairvdsat = @m.xdut.xminp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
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
