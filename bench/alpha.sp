* dormsar DAC attenuation by the top-plate parasitic, with sampler, arrays and core on the top plates

* supplies, reference and bias
Vvdd vdd 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 10
Iref mirror 0 {iref}
XMmirror mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMfeed ibias mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ven en 0 {vdd}
Vconv conv 0 0

* inputs at mid-scale through 100 ohm, sampled at 20 ns
Vin in_source 0 0.4
Rinp in_source vinp 100
Rinn in_source vinn 100
Vsmp smp_source 0 pwl(0 {vdd} 20n {vdd} 20.5n 0)
Rsmp smp_source smp 50

* MSB of the p side pulled down at 40 ns, the rest held
Vmsb msb_source 0 pwl(0 0 40n 0 40.5n {vdd})
Rmsb msb_source msb 50

Xsamplep vinp topp smp vdd 0 sampler
Xsamplen vinn topn smp vdd 0 sampler
Xcdacp topp 0 0 0 0 0 0 0 0 msb vref 0 cdac
Xcdacn topn 0 0 0 0 0 0 0 0 0 vref 0 cdac
Xcore topp topn conv en vbp vbn cmp rdy vdd 0 core
Xbias ibias en vbp vbn vdd 0 bias
Cw_topp topp 0 6f
Cw_topn topn 0 6f

.save v(topp) v(topn) v(vref)
.tran 0.05n 80n

.control
run
meas tran before find v(topp) at=39n
meas tran after find v(topp) at=79n
meas tran reference find v(vref) at=79n
let alpha = (before - after) / (reference * 256 / 512)
echo "alpha = $&alpha"
.endc
.end
