# Design failures

Each entry is a first cut that did not work, with its cause and its fix, and the run that showed it.

## cdac: pull-down stronger than the pull-ups
The first cut had 480 um of low-threshold pull-up and a 20 um MSB pull-down. At ss_cold (dacstep deck) the MSB step left -3.8 LSB at the next decision and took the top plate to -0.30 V. The pull-ups work in saturation with only 0.8 V of gate drive, so the much stronger pull-down dragged the whole array down. The pull-ups were made 1.5 times wider and every pull-down was matched to about 70 ohm, which gave -0.29 LSB and a lowest top plate of -0.165 V at ss_cold.

## cdac: local vref decoupling made the droop worse
Decoupling of 10, 30 and 100 pF inside the cdac raised the vref droop at the next decision at ss_cold (dacstep deck) to 0.80, 1.15 and 3.16 mV, against 0.68 mV with none. Each capacitor stores the MSB charge deficit and returns it through the 10 ohm feed within the decision window. We kept 2.4 pF of PMOS accumulation capacitance for the fast edges only. The droop at the decision is 0.45 LSB at ss_cold, above the 0.25 LSB aim, and only faster DAC settling reduces it.

## bias: input switch nearly off at ss_cold
The series switch that opens the ibias path in power-down was first an nfet_01v8 W=2 L=0.5 with its source on vbn (about 0.8 V). At ss_cold it was nearly off, the pin rose to 1.61 V and only 5.6 uA flowed (biaswake deck). It is now an nfet_01v8_lvt W=4 L=0.5, which drops 23 mV.

## sampler: floating boost capacitor bottom in the first step
With the boost capacitor's bottom plate floating during the first turn-on step, charge sharing onto the gate pulled it to -0.54 V and the largest device voltage reached 2.50 V at ff_hot (sampler deck). The clamp on that node now stays on until the boost phase and is 6 um wide.

## sampler: boost delay node pulled below ground
A clocked long-channel PMOS in the boost delay drew its channel charge from the delay node at each turn-on and took it to -0.28 V. Its gate is now tied low, with L=1 and a 130 fF MIM capacitor on the node.

## sampler: overshoot on light internal nodes
Miller kicks through the switch's control logic lifted light internal nodes to 1.97 to 2.04 V at ff_hot. Smaller inverters, a weaker NOR pull-up and 5 fF wire-load estimates on those nodes brought the largest device voltage to 1.930 V.

## sampler deck: trapezoidal ringing
The clamp gate rang with alternating sign from one time step to the next and added about 70 mV of false overshoot to the stress figure. The sampler deck uses gear integration.

## sar_logic: DAC lines as gates on the bits and the token
The first cut drove dacp and dacn from gates on the stored bits and the one-hot token. Both change on the same rdy edge, and the previous conversion's bit shows until the new one arrives, so a gate could briefly pulse the wrong side of the array. Each DAC line is now a flop of its own, loaded with cmp (p side) or its inverse (n side) on rdy and cleared on the tenth rdy. The bits are still one flop each, loaded from cmp only.

## sar_logic: token stuck at zero in the cosim view
The first d_cosim run never ended a conversion. With en already low at time 0, run saw no falling edge, Verilator never applied the token's preset, and the token stayed at zero (logic-smoke target). Every flop now clears to 0, with bit 9 of the token stored inverted, so the cleared state is the all-zero state.

## logic bench: static variables in the loop
Every code in the first Verilator bench run came out 0. Variables declared with an initial value inside the bench's loop are static in SystemVerilog and kept their time-0 value. The declarations were moved out of the loop.

## logic gates smoke: memory and run time
The first gate-level run, with a 200 ns clock and every node saved, covered about 39 ns of simulated time in 2 minutes and used 2.8 GB. The smoke decks now use a 110 ns clock and save only the nodes they read.
