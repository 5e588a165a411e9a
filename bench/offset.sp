* dormsar comparator offset at each decision's common mode

* supplies
Vdd vdd 0 {vdd}
Vcore vddc 0 {vdd}

* enable held high
Ven en 0 {vdd}
XMeni enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMenn enb en 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bias lines, as the bias block feeds them
Ibn vdd vbnd {iref}
XMbnen vbnd en vbn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbnoff vbn enb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Ibp vbpd 0 {iref}
XMbpen vbpd enb vbp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbpoff vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* top plates at the common mode, split by the differential input
Vcm cm 0 0.4
Vdp ips cm 0
Vdn cm ins 0
Rip ips inp 100
Rin ins inn 100
Ctopp inp 0 17.6p
Ctopn inn 0 17.6p

* conversion flop stand-in, one decision
Vconv conv 0 pulse(0 {vdd} 0.2n 0.2n 0.2n 20n 40n)

* core loaded by the register
Xcore inp inn conv en vbp vbn cmp rdy vddc 0 core
Ccmp cmp 0 10f
Crdy rdy 0 10f

.csparam vdd_volts = {vdd}

.control
save v(cmp) v(rdy) v(inp) v(inn)

* Loop state lives in the const plot, because every tran opens a plot of its
* own. It is created there first, then read through the fallback to const
* and written with the const. prefix.
setplot const
let lsb = 1.6/1024
let target = 0.02*lsb
let offsets = vector(5)*0
let index = 0
let center = 0
let half = 25.6m
let failed = 0
let stoplevel = 0.6*vdd_volts
let cmv = 0
let lo = 0
let hi = 0
let width = 0
let phase = 0
let shifts = 0
let done = 0
let trial = 0
let trialhalf = 0
let decision = 0

* Each transient stops once rdy is well up, which halves the time of a draw.
stop when v(rdy) > $&stoplevel

foreach tag 400 200 100 050 000
  let const.cmv = $tag/1000
  alter vcm dc = $&cmv
  let const.lo = center - half
  let const.hi = center + half
  let const.width = hi - lo
  let const.phase = 0
  let const.shifts = 0
  let const.done = 0
  while done = 0

    * one decision at the trial input
    if phase = 0
      let const.trial = lo
    end
    if phase = 1
      let const.trial = hi
    end
    if phase = 2
      let const.trial = (lo + hi)/2
    end
    let const.trialhalf = trial/2
    alter vdp dc = $&trialhalf
    alter vdn dc = $&trialhalf
    tran 50p 25n

    * cmp at the first rising edge of rdy
    let vd = vdd_volts
    let ts = time
    let n = length(ts)
    let t0 = ts[0,n-2]
    let t1 = ts[1,n-1]
    let s = v(rdy)/vd
    let s0 = s[0,n-2]
    let s1 = s[1,n-1]
    let up = (s0 lt 0.5) and (s1 ge 0.5)
    let edges = mean(up)*length(up)
    let tc = t0 + (0.5 - s0)*(t1 - t0)/(s1 - s0 + 1 - up)
    let rest = tc*up + 1 - up
    let firstedge = vecmin(rest)
    let c1 = v(cmp)[1,n-1]/vd
    let const.decision = vecmax(c1*up*(rest le firstedge)) gt 0.5
    if edges < 0.5
      echo "offset: no rdy at common mode $tag mV, trial $&trial V"
      let const.failed = 1
      let const.done = 1
    end

    * The ends must decide 0 below and 1 above the flip. A failed end moves
    * the bracket outward by its width, at most three times, then the run stops.
    if failed = 0
      if phase = 2
        if decision
          let const.hi = trial
        else
          let const.lo = trial
        end
        if (hi - lo) le target
          let const.done = 1
        end
      end
      if phase = 1
        if decision
          let const.phase = 2
        else
          let const.lo = hi
          let const.hi = hi + width
          let const.shifts = shifts + 1
        end
      end
      if phase = 0
        if decision
          let const.hi = lo
          let const.lo = lo - width
          let const.shifts = shifts + 1
        else
          let const.phase = 1
        end
      end
      if shifts > 3
        echo "offset: no flip within four brackets at common mode $tag mV"
        let const.failed = 1
        let const.done = 1
      end
    end
  end
  if failed = 1
    quit 1
  end

  * later decisions start from this one's offset with a narrower bracket
  let const.offsets[index] = (lo + hi)/2
  let const.center = offsets[index]
  let const.half = 1.6m
  let const.index = index + 1
end

* figures
setplot const
let cm400 = offsets[0]*1e3
let cm200 = offsets[1]*1e3
let cm100 = offsets[2]*1e3
let cm050 = offsets[3]*1e3
let cm000 = offsets[4]*1e3
let offlsb = offsets[0]/lsb
let steplsb = vecmax(abs(offsets - offsets[0]))/lsb
echo "offset_cm400_mv = $&cm400"
echo "offset_cm200_mv = $&cm200"
echo "offset_cm100_mv = $&cm100"
echo "offset_cm050_mv = $&cm050"
echo "offset_cm000_mv = $&cm000"
echo "offset_lsb = $&offlsb"
echo "step_lsb = $&steplsb"
.endc
.end
