* dormsar power at 5 MS/s, logic as kit cells
.include circuit/dormsar.sp
.include build/logic/sar_gates.spice
.include bench/fixture/power.sp

* enable, high from 50 ns
Ven en_source 0 pwl(0 0 50n 0 50.5n {vdd})

.csparam vdd_volts = {vdd}
.csparam vref_volts = {vref}

.save i(vvdda) i(vvddd) i(vref) i(vibias) valid
* Step cap 0.2 ns. At tt the deck reads 280.63 uW with this cap (signoff sim run n_power, 916 s)
* against 275.29 uW with 0.1 ns (.ci/run of commit 5a6b981, 1318 s): vddd 138.15 against
* 133.37 uW, vdda and vref within 0.6 %, so this cap reads the power about 2 % high for two
* thirds of the run time. A 1 ns cap stalls the self-timed loop in simulation (scratch ngspice
* run pwc_1n: no conversion, cmp rings above the supply).
.tran 0.2n 1.5u

.control
run
* Conversions start at the second edge (300 ns); five whole periods after the first of them.
meas tran ianalog avg i(vvdda) from=500n to=1500n
meas tran idigital avg i(vvddd) from=500n to=1500n
meas tran ireference avg i(vref) from=500n to=1500n
meas tran ibiaspin avg i(vibias) from=500n to=1500n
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
