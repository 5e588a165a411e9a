* dormsar bit-loop bench

* supplies
Vdd vdd 0 {vdd}
Vcore vddc 0 {vdd}

* enable, low from 190 ns for the power-down current
Ven en 0 pwl(0 {vdd} 190n {vdd} 190.5n 0)
XMeni enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMenn enb en 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bias lines, pulled to their off rails with en low as the bias block does
Ibn vdd vbnd {iref}
XMbnen vbnd en vbn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbnoff vbn enb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Ibp vbpd 0 {iref}
XMbpen vbpd enb vbp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbpoff vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* residue on the DAC top plates
.param vres=78u
Vip ips 0 {0.4+vres}
Vin ins 0 {0.4-vres}
Rip ips inp 100
Rin ins inn 100
Ctopp inp 0 17.6p
Ctopn inn 0 17.6p

* conversion flop stand-in
Vconv conv 0 pulse(0 {vdd} 10n 0.5n 0.5n 150n 400n)

* core loaded by the register
Xcore inp inn conv en vbp vbn cmp rdy vddc 0 core
Ccmp cmp 0 10f
Crdy rdy 0 10f

.control
set filetype=binary
save v(vdd) v(conv) v(rdy) v(cmp) v(xcore.clkl) i(vcore)

* free-running loop, to time the tenth decision
tran 10p 260n
let vd = v(vdd)[0]
let ts = time
let n = length(ts)
let t0 = ts[0,n-2]
let t1 = ts[1,n-1]
let s = v(rdy)/vd
let s0 = s[0,n-2]
let s1 = s[1,n-1]
let up = (s0 lt 0.5) and (s1 ge 0.5)
let tc = t0 + (0.5 - s0)*(t1 - t0)/(s1 - s0 + 1 - up)
let rest = tc*up + 1 - up
let rcount = mean(up)*length(up)
let redges = vector(16)
let k = 0
while k < min(rcount, 16)
  let redges[k] = vecmin(rest)
  let rest = rest + (rest le redges[k])
  let k = k + 1
end

* conv falls 1 ns after the tenth rdy, as the register drops it. The width is
* rounded up to 0.1 ns, because a fall that lands a hair off the simulator's
* own breakpoints stopped a run with "timestep too small".
let pw = 1e-10*ceil((redges[9] + 1n - 10.5n)/1e-10)
alter @vconv[pulse] = [ 0 $&vd 10n 0.5n 0.5n $&pw 400n ]
tran 10p 260n
let vd = v(vdd)[0]
let ts = time
let n = length(ts)
let t0 = ts[0,n-2]
let t1 = ts[1,n-1]
let s = v(conv)/vd
let s0 = s[0,n-2]
let s1 = s[1,n-1]
let up = (s0 lt 0.5) and (s1 ge 0.5)
let tc = t0 + (0.5 - s0)*(t1 - t0)/(s1 - s0 + 1 - up)
let rest = tc*up + 1 - up
let vcount = mean(up)*length(up)
let vedges = vector(16)
let k = 0
while k < min(vcount, 16)
  let vedges[k] = vecmin(rest)
  let rest = rest + (rest le vedges[k])
  let k = k + 1
end
let s = v(rdy)/vd
let s0 = s[0,n-2]
let s1 = s[1,n-1]
let up = (s0 lt 0.5) and (s1 ge 0.5)
let tc = t0 + (0.5 - s0)*(t1 - t0)/(s1 - s0 + 1 - up)
let rest = tc*up + 1 - up
let rcount = mean(up)*length(up)
let redges = vector(16)
let k = 0
while k < min(rcount, 16)
  let redges[k] = vecmin(rest)
  let rest = rest + (rest le redges[k])
  let k = k + 1
end
let s = v(xcore.clkl)/vd
let s0 = s[0,n-2]
let s1 = s[1,n-1]
let up = (s0 lt 0.5) and (s1 ge 0.5)
let tc = t0 + (0.5 - s0)*(t1 - t0)/(s1 - s0 + 1 - up)
let rest = tc*up + 1 - up
let ccount = mean(up)*length(up)
let cedges = vector(16)
let k = 0
while k < min(ccount, 16)
  let cedges[k] = vecmin(rest)
  let rest = rest + (rest le cedges[k])
  let k = k + 1
end
let cycle = vecmax(redges[1,9] - redges[0,8])*1e9
let cyclemin = vecmin(redges[1,9] - redges[0,8])*1e9
let window = vecmin(cedges[1,9] - redges[0,8])*1e9
let first = (redges[0] - vedges[0])*1e9
let convrise = vedges[0]
let conversion = (redges[9] - vedges[0])*1e9
let evaluations = ccount
let double = max(rcount - ccount, 0)
set cycle = $&cycle
set window = $&window
set first = $&first
set conversion = $&conversion
set evaluations = $&evaluations
set double = $&double
set cyclemin = $&cyclemin
set convrise = $&convrise

* rdy and cmp after conv falls, which the logic's constraints hold them to; cmp falls only
* from a decision of 1, so the large residue below is set to decide the other way
let half = vd/2
meas tran convfall when v(conv)=$&half fall=1 > /dev/null
meas tran rdyfall when v(rdy)=$&half fall=1 td=$&convfall > /dev/null
meas tran cmpheld find v(cmp) at=$&convfall > /dev/null
let rdyfallns = (rdyfall - convfall)*1e9
let cmpfallns = 0
if cmpheld > half
  meas tran cmpfall when v(cmp)=$&half fall=1 td=$&convfall > /dev/null
  let cmpfallns = (cmpfall - convfall)*1e9
end
set rdyfall = $&rdyfallns
set cmpfall = $&cmpfallns
set cmpheld = $&cmpheld

* power-down current, en low from 190 ns
let late = time ge 230n
let iqoff = -mean(i(vcore)*late)/mean(late)*1e9
set iqoff = $&iqoff

* large residue, 100 mV towards the other decision, retimed the same way
if $cmpheld > half
  alter vip dc = 0.35
  alter vin dc = 0.45
else
  alter vip dc = 0.45
  alter vin dc = 0.35
end
alter @vconv[pulse] = [ 0 $&vd 10n 0.5n 0.5n 150n 400n ]
tran 10p 260n
let vd = v(vdd)[0]
let ts = time
let n = length(ts)
let t0 = ts[0,n-2]
let t1 = ts[1,n-1]
let s = v(rdy)/vd
let s0 = s[0,n-2]
let s1 = s[1,n-1]
let up = (s0 lt 0.5) and (s1 ge 0.5)
let tc = t0 + (0.5 - s0)*(t1 - t0)/(s1 - s0 + 1 - up)
let rest = tc*up + 1 - up
let rcount = mean(up)*length(up)
let redges = vector(16)
let k = 0
while k < min(rcount, 16)
  let redges[k] = vecmin(rest)
  let rest = rest + (rest le redges[k])
  let k = k + 1
end
let pw = 1e-10*ceil((redges[9] + 1n - 10.5n)/1e-10)
alter @vconv[pulse] = [ 0 $&vd 10n 0.5n 0.5n $&pw 400n ]
tran 10p 260n
let vd = v(vdd)[0]
let ts = time
let n = length(ts)
let t0 = ts[0,n-2]
let t1 = ts[1,n-1]
let s = v(rdy)/vd
let s0 = s[0,n-2]
let s1 = s[1,n-1]
let up = (s0 lt 0.5) and (s1 ge 0.5)
let tc = t0 + (0.5 - s0)*(t1 - t0)/(s1 - s0 + 1 - up)
let rest = tc*up + 1 - up
let rcount = mean(up)*length(up)
let redges = vector(16)
let k = 0
while k < min(rcount, 16)
  let redges[k] = vecmin(rest)
  let rest = rest + (rest le redges[k])
  let k = k + 1
end
let s = v(xcore.clkl)/vd
let s0 = s[0,n-2]
let s1 = s[1,n-1]
let up = (s0 lt 0.5) and (s1 ge 0.5)
let tc = t0 + (0.5 - s0)*(t1 - t0)/(s1 - s0 + 1 - up)
let rest = tc*up + 1 - up
let ccount = mean(up)*length(up)
let cedges = vector(16)
let k = 0
while k < min(ccount, 16)
  let cedges[k] = vecmin(rest)
  let rest = rest + (rest le cedges[k])
  let k = k + 1
end
let cyclebig = vecmax(redges[1,9] - redges[0,8])*1e9
let evaluationsbig = ccount
let doublebig = max(rcount - ccount, 0)
let cyclemin = min($cyclemin, vecmin(redges[1,9] - redges[0,8])*1e9)
let firstbig = (redges[0] - $convrise)*1e9
set cyclebig = $&cyclebig
set evaluationsbig = $&evaluationsbig
set doublebig = $&doublebig
set cyclemin = $&cyclemin
set firstbig = $&firstbig
let half = vd/2
meas tran convfall when v(conv)=$&half fall=1 > /dev/null
meas tran rdyfall when v(rdy)=$&half fall=1 td=$&convfall > /dev/null
meas tran cmpheld find v(cmp) at=$&convfall > /dev/null
let rdyfallns = min($rdyfall, (rdyfall - convfall)*1e9)
let cmpfallns = $cmpfall
if cmpheld > half
  meas tran cmpfall when v(cmp)=$&half fall=1 td=$&convfall > /dev/null
  let cmpfallns = (cmpfall - convfall)*1e9
end
set rdyfall = $&rdyfallns
set cmpfall = $&cmpfallns

* large residue towards the first decision, for its cycle and first decision
if $cmpheld > half
  alter vip dc = 0.45
  alter vin dc = 0.35
else
  alter vip dc = 0.35
  alter vin dc = 0.45
end
alter @vconv[pulse] = [ 0 $&vd 10n 0.5n 0.5n 150n 400n ]
tran 10p 260n
let vd = v(vdd)[0]
let ts = time
let n = length(ts)
let t0 = ts[0,n-2]
let t1 = ts[1,n-1]
let s = v(rdy)/vd
let s0 = s[0,n-2]
let s1 = s[1,n-1]
let up = (s0 lt 0.5) and (s1 ge 0.5)
let tc = t0 + (0.5 - s0)*(t1 - t0)/(s1 - s0 + 1 - up)
let rest = tc*up + 1 - up
let rcount = mean(up)*length(up)
let redges = vector(16)
let k = 0
while k < min(rcount, 16)
  let redges[k] = vecmin(rest)
  let rest = rest + (rest le redges[k])
  let k = k + 1
end
let cyclemin = min($cyclemin, vecmin(redges[1,9] - redges[0,8])*1e9)
let firstbig = min($firstbig, (redges[0] - $convrise)*1e9)
set cyclemin = $&cyclemin
set firstbig = $&firstbig

* figures
echo "cycle_ns = $cycle"
echo "window_ns = $window"
echo "first_ns = $first"
echo "conversion_ns = $conversion"
echo "evaluations = $evaluations"
echo "double_rdy = $double"
echo "iq_off_na = $iqoff"
echo "cycle_big_ns = $cyclebig"
echo "evaluations_big = $evaluationsbig"
echo "double_rdy_big = $doublebig"
echo "cycle_min_ns = $cyclemin"
echo "first_big_ns = $firstbig"
echo "rdy_fall_ns = $rdyfall"
echo "cmp_fall_ns = $cmpfall"
.endc
.end
