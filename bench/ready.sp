* dormsar ready detector bench on the core's bit loop

* supplies
Vdd vdd 0 {vdd}
Vcore vddc 0 {vdd}

* bias lines
Ibn vdd vbn {iref}
XMbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ibp vbp 0 {iref}
XMbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DAC stand-in
* The first rdy closes the switch and sets mem, which turns the residue
* round, as the p side's step down does. The first decision then goes to
* outp and the second to outn, whatever the loop's timing at the corner.
* The residue is four LSB, above the drawn core's own offset (a few mV
* from its wiring), so the second decision is the reverse of the first.
* The lag does not depend on it, because cmp and rdy both follow the
* latch's buffered outputs.
.param vres=6.25m
Erdy rdycopy 0 rdy 0 1
Smem vdd mem rdycopy 0 swmem
.model swmem sw vt=0.9 vh=0.1 ron=1k roff=1e12
Cmem mem 0 100f
Rmem mem 0 1g
Bres ips cm v = {vres}*(1 - 2*v(mem)/{vdd})
Vcm cm 0 0.4
Vin ins cm 0
Rip ips inp 100
Rin ins inn 100
Ctopp inp 0 17.6p
Ctopn inn 0 17.6p

* core, free-running for two decisions, loaded by the register
Ven en 0 {vdd}
Vconv conv 0 pulse(0 {vdd} 2n 0.5n 0.5n 100n 200n)
Xcore inp inn conv en vbp vbn cmp rdy vddc 0 core
Ccmp cmp 0 10f
Crdy rdy 0 10f

.control
set filetype=binary
save v(vdd) v(cmp) v(rdy) v(xcore.xlatch.xp) v(xcore.xlatch.xn)
tran 10p 40n
let vd = v(vdd)[0]
let mid = vd/2
meas tran cmp_rise when v(cmp)=mid rise=1
meas tran cmp_fall when v(cmp)=mid fall=1
meas tran rdy_first when v(rdy)=mid rise=1
meas tran rdy_second when v(rdy)=mid rise=2
meas tran xp_rise when v(xcore.xlatch.xp)=mid rise=1
meas tran xn_rise when v(xcore.xlatch.xn)=mid rise=1
let lagrise = (rdy_first - cmp_rise)*1e9
let lagfall = (rdy_second - cmp_fall)*1e9
let lagmin = min(lagrise, lagfall)
let readyp = (rdy_first - xp_rise)*1e9
let readyn = (rdy_second - xn_rise)*1e9
let ready = max(readyp, readyn)

* the second decision must be outn's, or lag_fall times the wrong edge
if xn_rise > rdy_second
  echo "ready: the second decision went to outp as well"
  quit 1
end

* figures
echo "lag_rise_ns = $&lagrise"
echo "lag_fall_ns = $&lagfall"
echo "lag_min_ns = $&lagmin"
echo "ready_ns = $&ready"
.endc
.end
