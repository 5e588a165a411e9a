* dormsar power at 5 MS/s, logic on extracted kit cells
.include circuit/dormsar.sp
.include build/logic/sar_gates.spice
.include bench/fixture/power.sp

* enable, high from 50 ns
Ven en_source 0 pwl(0 0 50n 0 50.5n {vdd})

.csparam vdd_volts = {vdd}
.csparam vref_volts = {vref}

.save i(vvdda) i(vvddd) i(vref) i(vibias) valid
* Step cap 0.2 ns. At tt the first two conversions (300 to 700 ns) read 362.61 uW with this cap
* against 364.14 uW with 0.1 ns (signoff sim run power_cells and its scratch copy p01). A 1 ns
* cap stalls the self-timed loop in simulation (scratch ngspice run pwc_1n: no conversion, cmp
* rings above the supply).
* Two periods from the first conversion keep the run near 15 minutes.
* The power of one conversion moves with its code: 500 to 1500 ns reads 370.83 uW where 300 to
* 700 ns reads 362.88 uW in the same run (scratch copy p5 of the run power_cells).
.tran 0.2n 700n

.control
run
* Conversions start at the second edge (300 ns); the first two whole periods.
meas tran ianalog avg i(vvdda) from=300n to=700n
meas tran idigital avg i(vvddd) from=300n to=700n
meas tran ireference avg i(vref) from=300n to=700n
meas tran ibiaspin avg i(vibias) from=300n to=700n
let analog_uw = -ianalog * vdd_volts * 1e6
let digital_uw = -idigital * vdd_volts * 1e6
let reference_uw = -ireference * vref_volts * 1e6
let bias_uw = ibiaspin * vdd_volts * 1e6
let total_uw = analog_uw + digital_uw + reference_uw + bias_uw
echo "analog_uw = $&analog_uw"
echo "digital_uw = $&digital_uw"
echo "reference_uw = $&reference_uw"
echo "bias_uw = $&bias_uw"
echo "total_uw = $&total_uw"
.endc
.end
