* dormsar power-down current, enable low, clock running, logic on extracted kit cells
.include circuit/dormsar.sp
.include build/logic/sar_gates.spice
.include bench/fixture/power.sp

* enable held low
Ven en_source 0 0

.save i(vvdda) i(vvddd) i(vref) i(vibias)
* Step cap 0.2 ns, as in the power deck. The vddd current at ff_hot, the clock edges' charge,
* reads 1.145, 1.255 and 1.257 uA with caps of 0.1, 0.2 and 1 ns (scratch copies pd01 and pd1
* of signoff sim run powerdown_cells), so this cap reads about 10 % above 0.1 ns, far under the
* row's limit.
* One period after the first is enough: at ff_hot each of the five periods from 200 to 1200 ns
* reads 1.5252 or 1.5253 uA (scratch copy pd5 of the run powerdown_cells).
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
