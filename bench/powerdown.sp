* dormsar power-down current, enable low, clock running, logic as kit cells
.include circuit/dormsar.sp
.include build/logic/sar_gates.spice
.include bench/fixture/power.sp

* enable held low
Ven en_source 0 0

.save i(vvdda) i(vvddd) i(vref) i(vibias)
* Step cap 0.2 ns, as in the power deck. The vddd current at ff_hot, the clock edges' charge,
* reads 0.902, 0.934 and 0.941 uA with caps of 0.1, 0.2 and 1 ns (signoff sim runs pd_base,
* n_powerdown, pd_v1), within 5 % of each other and far under the row's limit.
* One period after the first is enough: at ff_hot each of the five periods from 200 to 1200 ns
* reads 1.2075 or 1.2076 uA (scratch copy pdhsa of the powerdown run of .ci/run of commit e921edc).
.tran 0.2n 400n

.control
run
* Power-down state settles in the first period; average the next one.
meas tran ianalog avg i(vvdda) from=200n to=400n
meas tran idigital avg i(vvddd) from=200n to=400n
meas tran ireference avg i(vref) from=200n to=400n
meas tran ibiaspin avg i(vibias) from=200n to=400n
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
