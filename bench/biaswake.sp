* dormsar bias wake-up

* supplies, the bias on its own
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}

* reference current through a PMOS mirror on the supply
Iref pref 0 {iref}
xref pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmir ibm pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vibias ibm ibias 0

* enable with a real edge
Ven ens 0 pulse(0 {vdd} 200n 0.5n 0.5n 2u 4u)
Ren ens en 100

Xdut ibias en vbp vbn vddb 0 bias

* vbp load: the preamp tail into a diode
Vtail vdd vddt 0
xtail tailn vbp vddt vddt sky130_fd_pr__pfet_01v8 w=2 l=1 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtload tailn tailn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_vbp vbp 0 100f

* vbn load: starved delay gates
xg1 vdd vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2 vdd vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg3 vdd vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg4 vdd vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_vbn vbn 0 100f

.control
set filetype=binary
save v(en) v(vbn) v(vbp) v(vdd) i(vibias) i(vddb) i(vtail)
tran 0.1n 1.4u

* en edge and final values
let half = v(vdd)[0]/2
meas tran ten when v(en)=$&half rise=1 > /dev/null
meas tran vbnf find v(vbn) at=1.39e-6 > /dev/null
meas tran vbpf find v(vbp) at=1.39e-6 > /dev/null
meas tran tailf find i(vtail) at=1.39e-6 > /dev/null

* power-down and running currents
meas tran ioff avg i(vibias) from=100e-9 to=190e-9 > /dev/null
meas tran iddoff avg i(vddb) from=100e-9 to=190e-9 > /dev/null
meas tran iddon avg i(vddb) from=1.2e-6 to=1.39e-6 > /dev/null

* Both lines are judged within 1% of their distance from their own off rail.
let vddv = v(vdd)[0]
let outn = abs(v(vbn) - vbnf) gt 0.01*vbnf
let outp = abs(v(vbp) - vbpf) gt 0.01*(vddv - vbpf)
let tlast = vecmax(time*outn)
let tlastp = vecmax(time*outp)
if tlastp > tlast
  let tlast = tlastp
end
let wake = (tlast - ten)*1e9

let ioffna = ioff*1e9
let iddoffna = -iddoff*1e9
let iddonua = -iddon*1e6
let tailua = tailf*1e6

echo "wake_ns = $&wake"
echo "ibias_off_na = $&ioffna"
echo "idd_off_na = $&iddoffna"
echo "idd_on_ua = $&iddonua"
echo "vbn_v = $&vbnf"
echo "vbp_v = $&vbpf"
echo "tail_ua = $&tailua"
.endc
.end
