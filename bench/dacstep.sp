* dormsar cdac MSB step

* supplies and reference through the bench impedance
Vdd vdd 0 {vdd}
Vref vrefs 0 {vref}
Rref vrefs vref 10

* bit lines, MSB through a real edge
Vd8 d8s 0 pulse(0 {vdd} 5n 0.5n 0.5n 200n 400n)
Rd8 d8s d8 100
Vlow dlow 0 0

Xdut top dlow dlow dlow dlow dlow dlow dlow dlow d8 vref 0 cdac

* top plate sampled near mid range and released
.ic v(top)=0.4

.control
set filetype=binary
save v(top) v(d8) v(vref) v(vdd)
tran 10p 100n

* edge, decision and settled points
let half = v(vdd)[0]/2
meas tran tedge when v(d8)=$&half rise=1 > /dev/null
let tdec = tedge + 4.6e-9
let tsettle = tedge + 90e-9
meas tran vtop0 find v(top) at=4e-9 > /dev/null
meas tran vdec find v(top) at=$&tdec > /dev/null
meas tran vfinal find v(top) at=$&tsettle > /dev/null
meas tran vreff find v(vref) at=$&tsettle > /dev/null

* extremes
meas tran vtopmin min v(top) from=$&tedge to=100e-9 > /dev/null
meas tran vrefmin min v(vref) from=$&tedge to=100e-9 > /dev/null
meas tran vrefdec find v(vref) at=$&tdec > /dev/null

* One unit on one side moves the differential input by vref/512, which is the converter's
* 1.5625 mV LSB, so a top-plate error converts to LSB at 1.5625 mV.
let errlsb = (vdec - vfinal)/1.5625e-3
let errabs = abs(errlsb)
let alpha = (vtop0 - vfinal)/(vreff*256/512)

* time constant from the last exit of a 1% band
let band = 0.01*(vtop0 - vfinal)
let outside = abs(v(top) - vfinal) gt band
let tlast = vecmax(time*outside)
let tauns = (tlast - tedge)/ln(100)*1e9

let droop = (vreff - vrefmin)*1e3
let droopdec = (vreff - vrefdec)*1e3

echo "step_error_lsb = $&errlsb"
echo "step_error_abs_lsb = $&errabs"
echo "top_min_v = $&vtopmin"
echo "tau_ns = $&tauns"
echo "alpha_dac = $&alpha"
echo "vref_droop_mv = $&droop"
echo "vref_droop_decision_mv = $&droopdec"
.endc
.end
