* dormsar power-down current, enable low, clock running, logic as kit cells
.include circuit/dormsar.sp
.include build/logic/sar_gates.spice
.include bench/fixture/power.sp

* enable held low
Ven en_source 0 0

.save i(vvdda) i(vvddd) i(vref) i(vibias)
.tran 0.1n 1.2u

.control
run
* Power-down state settles in the first period; average the next whole periods.
meas tran ianalog avg i(vvdda) from=200n to=1200n
meas tran idigital avg i(vvddd) from=200n to=1200n
meas tran ireference avg i(vref) from=200n to=1200n
meas tran ibiaspin avg i(vibias) from=200n to=1200n
let analog_ua = -ianalog * 1e6
let digital_ua = -idigital * 1e6
let reference_ua = -ireference * 1e6
let bias_ua = ibiaspin * 1e6
let current_ua = analog_ua + digital_ua + reference_ua + bias_ua
echo "analog_ua = $&analog_ua"
echo "digital_ua = $&digital_ua"
echo "reference_ua = $&reference_ua"
echo "bias_ua = $&bias_ua"
echo "current_ua = $&current_ua"
.endc
.end
