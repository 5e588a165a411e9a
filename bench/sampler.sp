* dormsar sampler on a loaded DAC, full-scale sine

* supplies and reference
Vdd vdd 0 {vdd}
Vref vrefs 0 {vref}
Rref vrefs vref 10

* Full-scale 2.5 MHz input through the source impedance. The phase puts the samples 45 degrees
* off the crests, so the input moves by 0.57 V between a sample and the next turn-on.
Vinp ips 0 sin(0.4 0.4 2.5meg 0 0 315)
Vinn ins 0 sin(0.4 -0.4 2.5meg 0 0 315)
Rsp ips inp 100
Rsn ins inn 100

* sampling clock, 100 ns tracking and 100 ns converting
Vsmp smps 0 pulse(0 {vdd} 100n 0.5n 0.5n 99.5n 200n)
Rsmp smps smp 100

Xsp inp topp smp vdd 0 sampler
Xsn inn topn smp vdd 0 sampler
Xdp topp dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 vref 0 cdac
Xdn topn dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 vref 0 cdac

* DAC controls as a monotonic conversion of the two sample values would set them, one decision
* every 9 ns, all cleared 2 ns before smp rises. Both top plates end near 0 V.
Vdp8 dp8s 0 pulse(0 {vdd} 210n 0.5n 0.5n 87.5n 400n)
Rdp8 dp8s dp8 100
Vdp7 dp7s 0 pulse(0 {vdd} 219n 0.5n 0.5n 78.5n 400n)
Rdp7 dp7s dp7 100
Vdp6 dp6s 0 pulse(0 {vdd} 428n 0.5n 0.5n 69.5n 400n)
Rdp6 dp6s dp6 100
Vdp5 dp5s 0 pulse(0 {vdd} 237n 0.5n 0.5n 60.5n 400n)
Rdp5 dp5s dp5 100
Vdp4 dp4s 0 pulse(0 {vdd} 246n 0.5n 0.5n 51.5n 400n)
Rdp4 dp4s dp4 100
Vdp3 dp3s 0 pulse(0 {vdd} 455n 0.5n 0.5n 42.5n 400n)
Rdp3 dp3s dp3 100
Vdp2 dp2s 0 pulse(0 {vdd} 264n 0.5n 0.5n 33.5n 400n)
Rdp2 dp2s dp2 100
Vdp1 dp1s 0 pulse(0 {vdd} 473n 0.5n 0.5n 24.5n 400n)
Rdp1 dp1s dp1 100
Vdp0 dp0s 0 pulse(0 {vdd} 282n 0.5n 0.5n 15.5n 400n)
Rdp0 dp0s dp0 100
Vdn8 dn8s 0 pulse(0 {vdd} 410n 0.5n 0.5n 87.5n 400n)
Rdn8 dn8s dn8 100
Vdn7 dn7s 0 pulse(0 {vdd} 419n 0.5n 0.5n 78.5n 400n)
Rdn7 dn7s dn7 100
Vdn6 dn6s 0 pulse(0 {vdd} 228n 0.5n 0.5n 69.5n 400n)
Rdn6 dn6s dn6 100
Vdn5 dn5s 0 pulse(0 {vdd} 437n 0.5n 0.5n 60.5n 400n)
Rdn5 dn5s dn5 100
Vdn4 dn4s 0 pulse(0 {vdd} 446n 0.5n 0.5n 51.5n 400n)
Rdn4 dn4s dn4 100
Vdn3 dn3s 0 pulse(0 {vdd} 255n 0.5n 0.5n 42.5n 400n)
Rdn3 dn3s dn3 100
Vdn2 dn2s 0 pulse(0 {vdd} 464n 0.5n 0.5n 33.5n 400n)
Rdn2 dn2s dn2 100
Vdn1 dn1s 0 pulse(0 {vdd} 273n 0.5n 0.5n 24.5n 400n)
Rdn1 dn1s dn1 100
Vdn0 dn0s 0 pulse(0 {vdd} 482n 0.5n 0.5n 15.5n 400n)
Rdn0 dn0s dn0 100

* on resistance at 0, 0.4 and 0.8 V, 50 uA through a 1 kohm load
Vr0 r0in 0 0
Vr4 r4in 0 0.4
Vr8 r8in 0 0.8
Vrl0 r0l 0 0.05
Vrl4 r4l 0 0.45
Vrl8 r8l 0 0.85
Xr0 r0in r0out smp vdd 0 sampler
Xr4 r4in r4out smp vdd 0 sampler
Xr8 r8in r8out smp vdd 0 sampler
Rr0 r0l r0out 1k
Rr4 r4l r4out 1k
Rr8 r8l r8out 1k

* off leakage, both directions across a switch held off
Vsoff soff 0 0
Vl8in l8in 0 0.8
Vl8out l8out 0 0
Vl0in l0in 0 0
Vl0out l0out 0 0.8
Xl8 l8in l8out soff vdd 0 sampler
Xl0 l0in l0out soff vdd 0 sampler

* off capacitance on out
Vcin cin 0 0.4
Vcp cout 0 dc 0.2 ac 1
Xc cin cout soff vdd 0 sampler

* Gear integration, because trapezoidal steps rang with alternating sign on the clamp gate and
* showed as 70 mV of false overshoot in the stress figure.
.options method=gear

.control
set filetype=binary
save i(vcp) v(smp) v(vdd) v(inp) v(inn) v(topp) v(topn) v(r0out) v(r4out) v(r8out) i(vl8out) i(vl0out)
save v(xsp.smpb) v(xsp.smpi) v(xsp.smpd) v(xsp.slow) v(xsp.slowb) v(xsp.bmid) v(xsp.boost) v(xsp.cbon) v(xsp.vb) v(xsp.vc)
save v(xsp.g) v(xsp.h) v(xsp.mid) v(xsp.k)
save v(xsn.smpb) v(xsn.smpi) v(xsn.smpd) v(xsn.slow) v(xsn.slowb) v(xsn.bmid) v(xsn.boost) v(xsn.cbon) v(xsn.vb) v(xsn.vc)
save v(xsn.g) v(xsn.h) v(xsn.mid) v(xsn.k)

* off capacitance
ac lin 1 1meg 1meg
let cpf = abs(imag(i(vcp)))/(2*pi*1e6)*1e15
set cpff = $&cpf

tran 0.2n 1300n

* on resistance at the end of the first tracking phase
meas tran vr0 find v(r0out) at=195n > /dev/null
meas tran vr4 find v(r4out) at=195n > /dev/null
meas tran vr8 find v(r8out) at=195n > /dev/null
let ron0 = (vr0 - 0)/((0.05 - vr0)/1000)
let ron4 = (vr4 - 0.4)/((0.45 - vr4)/1000)
let ron8 = (vr8 - 0.8)/((0.85 - vr8)/1000)

* off leakage at the end of the run
meas tran il8 find i(vl8out) at=1290n > /dev/null
meas tran il0 find i(vl0out) at=1290n > /dev/null
let leak = abs(il8)
if abs(il0) > leak
  let leak = abs(il0)
end
let leakna = leak*1e9

* top plate against its own input pin as smp falls, all six samples
let half = v(vdd)[0]/2
let terr = vector(12)*0
let tend = 0
let vtp = 0
let vip = 0
let vtn = 0
let vin = 0
let j = 0
foreach n 1 2 3 4 5 6
  meas tran tend when v(smp)=$&half fall=$n > /dev/null
  meas tran vtp find v(topp) at=tend > /dev/null
  meas tran vip find v(inp) at=tend > /dev/null
  meas tran vtn find v(topn) at=tend > /dev/null
  meas tran vin find v(inn) at=tend > /dev/null
  let terr[j] = abs(vtp - vip)
  let terr[j+1] = abs(vtn - vin)
  let j = j + 2
end
let trackmv = vecmax(terr)*1e3

* Every gate-source, gate-drain and drain-source pair of every device in the two switches that
* see the sine and the DAC, over the whole run.
let stress = vector(104)*0
let j = 0
foreach s p n
  let vsmp = v(smp)
  let vvdd = v(vdd)
  let vss = 0*v(smp)
  let vinput = v(in{$s})
  let vout = v(top{$s})
  let vsmpb = v(xs{$s}.smpb)
  let vsmpi = v(xs{$s}.smpi)
  let vsmpd = v(xs{$s}.smpd)
  let vslow = v(xs{$s}.slow)
  let vslowb = v(xs{$s}.slowb)
  let vbmid = v(xs{$s}.bmid)
  let vboost = v(xs{$s}.boost)
  let vcbon = v(xs{$s}.cbon)
  let vvb = v(xs{$s}.vb)
  let vvc = v(xs{$s}.vc)
  let vg = v(xs{$s}.g)
  let vh = v(xs{$s}.h)
  let vmid = v(xs{$s}.mid)
  let vk = v(xs{$s}.k)
  let stress[j+0] = vecmax(abs(vsmp - vvdd))
  let stress[j+1] = vecmax(abs(vsmp - vsmpb))
  let stress[j+2] = vecmax(abs(vsmpb - vvdd))
  let stress[j+3] = vecmax(abs(vsmp - vss))
  let stress[j+4] = vecmax(abs(vsmpb - vss))
  let stress[j+5] = vecmax(abs(vsmpb - vsmpi))
  let stress[j+6] = vecmax(abs(vsmpi - vvdd))
  let stress[j+7] = vecmax(abs(vsmpi - vss))
  let stress[j+8] = vecmax(abs(vsmpi - vsmpd))
  let stress[j+9] = vecmax(abs(vsmpd - vvdd))
  let stress[j+10] = vecmax(abs(vsmpd - vss))
  let stress[j+11] = vecmax(abs(vss - vslow))
  let stress[j+12] = vecmax(abs(vslow - vsmpi))
  let stress[j+13] = vecmax(abs(vsmpb - vslow))
  let stress[j+14] = vecmax(abs(vslow - vvdd))
  let stress[j+15] = vecmax(abs(vslow - vslowb))
  let stress[j+16] = vecmax(abs(vslowb - vvdd))
  let stress[j+17] = vecmax(abs(vslowb - vss))
  let stress[j+18] = vecmax(abs(vsmpb - vbmid))
  let stress[j+19] = vecmax(abs(vbmid - vvdd))
  let stress[j+20] = vecmax(abs(vslowb - vbmid))
  let stress[j+21] = vecmax(abs(vslowb - vboost))
  let stress[j+22] = vecmax(abs(vboost - vbmid))
  let stress[j+23] = vecmax(abs(vsmpb - vboost))
  let stress[j+24] = vecmax(abs(vboost - vss))
  let stress[j+25] = vecmax(abs(vboost - vvdd))
  let stress[j+26] = vecmax(abs(vboost - vcbon))
  let stress[j+27] = vecmax(abs(vcbon - vvdd))
  let stress[j+28] = vecmax(abs(vcbon - vss))
  let stress[j+29] = vecmax(abs(vg - vvdd))
  let stress[j+30] = vecmax(abs(vg - vvb))
  let stress[j+31] = vecmax(abs(vvb - vvdd))
  let stress[j+32] = vecmax(abs(vcbon - vvc))
  let stress[j+33] = vecmax(abs(vvc - vss))
  let stress[j+34] = vecmax(abs(vh - vvb))
  let stress[j+35] = vecmax(abs(vh - vg))
  let stress[j+36] = vecmax(abs(vsmpi - vvc))
  let stress[j+37] = vecmax(abs(vsmpi - vh))
  let stress[j+38] = vecmax(abs(vh - vvc))
  let stress[j+39] = vecmax(abs(vg - vvc))
  let stress[j+40] = vecmax(abs(vboost - vinput))
  let stress[j+41] = vecmax(abs(vboost - vmid))
  let stress[j+42] = vecmax(abs(vmid - vinput))
  let stress[j+43] = vecmax(abs(vg - vmid))
  let stress[j+44] = vecmax(abs(vvc - vmid))
  let stress[j+45] = vecmax(abs(vvdd - vk))
  let stress[j+46] = vecmax(abs(vg - vk))
  let stress[j+47] = vecmax(abs(vsmpd - vk))
  let stress[j+48] = vecmax(abs(vk - vss))
  let stress[j+49] = vecmax(abs(vg - vinput))
  let stress[j+50] = vecmax(abs(vg - vout))
  let stress[j+51] = vecmax(abs(vout - vinput))
  let j = j + 52
end
let vstress = vecmax(stress)

echo "vstress_max = $&vstress"
echo "ron_ohm = $&ron4"
echo "ron_lo_ohm = $&ron0"
echo "ron_hi_ohm = $&ron8"
echo "track_error_mv = $&trackmv"
echo "leak_na = $&leakna"
echo "cp_ff = $cpff"
.endc
.end
