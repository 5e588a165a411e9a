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

## preamp: gain of 1.6 with a small input pair
The first PMOS pair, W=4, gave a low-frequency gain of 1.6 into the res_high_po loads (preamp deck). The pair was widened and the loads raised as far as the output common mode allows at ss_cold; the gain is now 1.9 to 3.1 over the corners (preamp deck, signoff sim at the four corners on commit 0a0b169's circuits), below the aim of about 5. The load resistor and the tail's headroom at 1.7 V bound it, and this is the topology's limit at this supply.

## preamp: pair in triode at ff_hot
With the pair's n-wells tied to the tail node, at ff_hot the body effect was lost, the threshold fell and the tail source went into triode near the 0.4 V common mode (preamp deck). The wells now go to vdd.

## latch: noise from a shorted metastable point
The first noise estimate took the latch's small-signal point with its outputs shorted at the metastable level and read 11.9 LSB (noise bench, ss_hot): at that point the regenerating pair amplifies its own noise without bound, which is not how the latch decides. The bench now holds the latch in evaluation with its integrating nodes forced to the middle of their rise, where the input pair is what sets the noise, and takes the current difference of the two forcing sources; the latch was resized and its part is 0.19 LSB (noise bench, ss_hot, during the core's design before commit 7d2a35b).

## core: power-down leakage from short-channel PMOS
PMOS at L=0.15 in the core leaked 748 nA at ff_hot with enable low (core block deck). Those devices are now L=0.18.

## latch: output buffers tripping at the balanced level
The inverters after the latch tripped while both outputs sat at the balanced level during regeneration, and rdy fired early (bitloop deck). They now have low-threshold pull-ups and long pull-downs, so they switch only on a decided output.

## ready: lag too long
The first ready block put 1.47 ns between cmp and rdy with an added capacitor, which stretched each bit cycle (ready deck, tt). The capacitor was removed; the lag is now 0.74 ns at ss_cold, above the 0.6 ns floor (row ready_lag, .ci/run of commit bd92ba5), and 0.59 ns at tt (ready deck during the core's design).

## delay: decision window too long
The first current-starved delay gave a 7.67 ns window (bitloop deck), and a conversion took too long. Its capacitor Crd was trimmed; the bit cycle is now 8.2 to 10.8 ns over the corners (bitloop deck at the four corners, during the core's design before commit 7d2a35b).

## bitloop deck: an eleventh evaluation
The first bitloop deck counted 11 evaluations. The extra one was the deck's own stand-in for the logic, which did not stop clkl after the tenth rdy; the stand-in was corrected and the core gives 10.

## power decks: the bench's mirror counted as the macro's
The power and powerdown decks first fed the ibias mirror from the vdda source itself, so the bench's own 10 uA reference branch was counted in the analog supply. The mirror now has its own source at the vdda level, and only the ibias pin's current is counted for the bias.

## sine bench: saturation judged at the wrong instant
The first full sign-off run counted two saturated codes inside the nominal range at ss_cold and ss_hot (row sine_saturation). The bench compared each code with the driven input at the instant smp fell, but the 100 ohm source and the sampler charging the 16 pF top plate delay the input by 3.5 ns at tt and 4.9 ns at ss_hot (fit of that run's codes at commit 0a0b169), which moves a near-crest sample by up to 2.3 LSB. The codes themselves were right. The bench now takes the delay from the fit's phase, judges each code against the driven input at its delayed instant, and fails a record that lies more than 10 ns off its input. The sampling phase was moved by the same delay, so the samples sit 5.6 degrees off the crests as intended and none saturates at tt.

## power deck: supply voltage not visible in the control block
The first power run (15 minutes at tt) ended with no figure, because the deck's control block used the parameters vdd and vref, which ngspice does not pass to it. They are now handed over with .csparam.

## preamp: gain that falls with common mode
With the pair at W=10 L=0.35 and 25 uA, the gain fell from 2.34 at 0.4 V common mode to 2.21 at 0 V at tt, 1.87 to 1.64 at ff_hot (preamp deck, `signoff sim` at tt, ss_cold and ff_hot). The short pair's output conductance rises as its drain-source voltage shrinks, so the latch's share of the offset moved between decisions. We tried four pairs at 10 uA into 50 kohm loads (preamp deck, scratch copies, tt, ss_cold and ff_hot):

| Pair | Gain droop tt | Gain droop ff_hot | Tail margin ss_cold |
|---|---|---|---|
| W=10 L=0.35 | 10% | 20% | +0.082 V |
| W=8.75 L=0.4 | 4.7% | 10% | +0.032 V |
| W=8 L=0.45, 7.5 uA, 65 kohm | 1.9% | 5.4% | +0.001 V |
| W=7 L=0.5 | -0.8% | 2.0% | -0.034 V |

Only L=0.5 keeps the gain flat, and it left the tail source in triode with both gates at 0.8 V at ss_cold. Less current (7.5 uA) gained 5 mV, and a body tied to the tail lost the pair's headroom at ff_hot, as before. The fix is a bias diode and tail of W=16 L=1, four times the old density, which saturate about 0.1 V lower: the tail margin is now +0.067 V at ss_cold and the gain 2.85 to 2.88 at tt, 2.28 to 2.33 at ff_hot, with 263 MHz of bandwidth at ss_hot (preamp deck, scratch runs J at the four corners).

## core layout: devices drawn in fingers simulated as one device
The first extraction of the drawn core gave a preamp gain of 3.82 with outputs at 0.39 V and 15 uA in the tail, against 2.85, 0.24 V and 10 uA on the schematic (preamp deck at tt, runs w_preamp and w_preamp_s, before the fix). LVS matched, because netgen merges parallel fingers and series segments. The kit's model bins on the width of each finger and adds a narrow-width threshold term, so the tail's eight W=2 fingers carried half as much again as the single W=16 device of the schematic (14.96 uA against 9.87 uA at the same gate voltage, a three-device ngspice check), and each of the eight load segments adds its own contact head of about 410 ohm. The circuit files now state each split device as its drawn finger with m and mult equal to the count of fingers, the bias diode has the tail's fingers, and the loads are written as their eight segments (l=11.5 for about 48 kohm). The layout script reads the fingers from the circuit files and stops when the drawing differs from them.

## mismatch: m without mult
With the fingers first written as m=4 alone, the offset's spread over 20 draws at tt doubled to 17.7 mV rms (offset bench, schematic, run w_offset_s). The kit's mismatch term divides by the area of w, l and mult, and ngspice's m leaves mult at 1, so four fingers drew the mismatch of one. Every m is now paired with the same mult, and the spread is 9.4 mV rms (offset -14.0 to +17.6 mV, step at most 0.21 LSB, offset bench at tt over 20 draws on the schematic, run w_offset_s).

## core layout: wire loads far above the estimates
The first drawn comparator joined every net that used more than one routing channel with met1 spines at the block's edges, so its tracks ran out to both edges and its spines ran the height of the latch. Extraction (signoff's pex of that layout) put far more on the nets than the estimates that core.sp carried before drawing, and three rows moved: preamp_bandwidth fell to 120 MHz at tt (497 MHz on the schematic), alpha to 0.99694 at ff_hot, and core_conversion_time rose to 145.5 ns at ss_cold (runs w_preamp, w_alpha and w_bitloop on that layout). The routing was redone with met3 straps placed at each net's own devices, tracks trimmed to their terminals, the preamplifier placed directly on the latch, and the load resistors' first heads rising straight to pop and pon. The estimates were dropped from the circuit files, since extraction now gives the loads.

| Net | Estimate | First layout | Present layout |
|---|---|---|---|
| inp, inn | 1 fF | 3.2, 3.3 fF | 2.3, 1.8 fF |
| pop, pon | 3 fF | 15.6, 15.2 fF | 5.8, 6.1 fF |
| outp, outn | 3 fF | 13.8, 17.3 fF | 8.4, 11.0 fF |
| clkl | 5 fF | 13.9 fF | 8.5 fF |
| xp, xn (latch) | 2 fF | 20.4, 20.7 fF | 11.6, 11.5 fF |
| clkb (latch) | 2 fF | 38.2 fF | 12.8 fF |
| preamp tail | 2 fF | 11.5 fF | 10.2 fF |
| rs (delay) | 1 fF | 5.7 fF | 5.4 fF |

The figures are sums of the extracted capacitances on each net (signoff pex, runs w_preamp for the first layout and w_alpha for the present one).

## preamp: bandwidth with the drawn loads
With the rerouted comparator the preamplifier reached 194 MHz at tt and 174 MHz at ss_cold against 200 MHz (runs h1_preamp and h1_preamp_sscold). Most of what is left is the load array itself: each of the sixteen segments has two contact heads and its own poly capacitance, and pop and pon still carry about 6 fF of wiring. The loads were cut from 48 to 37 kohm (segments of l=8.5) at the same 10 uA. The bandwidth is now 218 MHz at its worst corner (ss_hot) and the gain 1.7 to 2.7 over the corners (preamp deck at the four corners, runs w_preamp_tt, w_preamp_ss_cold, w_preamp_ff_hot and w_preamp_ss_hot). The offset step rose with the lower gain but stays at 0.10 LSB over 20 draws at tt (run w_offset20).

## core layout: offset from the latch's crossing tracks
The drawn core had a systematic offset of -4.4 mV at tt with no mismatch (offset bench, run w_offset_nom on that layout), where the schematic has almost none. The latch's xp and xn cross the axis on gate tracks of their own, one above the other, and the lower one ran beside a clkb track twice as long as the upper one's, so xn carried 0.5 fF more from clkb. A copy of the extracted netlist with the latch's capacitances averaged between the two sides moved the offset by 8 mV, and one with the preamp's averaged by 2.4 mV. Every fF of imbalance between xp and xn costs about 17 mV at the input, because the preamp's gain is only about 2. The two clkb tracks of that channel now have equal spans, the clkb straps are placed in mirrored pairs, and the offset is +2.4 mV, most of it from the preamp's outputs (common-centroid pair, whose outer and inner halves see different neighbours). The ready deck's residue of half an LSB no longer reversed the second decision, so it is now four LSB.

## offset deck: no decision within 10 ns at ss_cold
At ss_cold 9 of 20 draws stopped with no rdy (offset bench on the drawn core, run w_offset_ssc). The bisection's later trials sit within a few microvolts of the threshold, where the latch takes longer than the 10 ns transient gave it. Each trial now runs up to 25 ns, still stopped as soon as rdy rises, so a draw costs about the same.

## bitloop deck: timestep too small at conv's fall
In the first clean-clone CI run with the drawn core, the bitloop deck stopped at ss_hot with "timestep too small" on vconv at 124.0 ns, so core_conversion_time had no value there (.ci/run of commit 88bf739). The deck's second transient lets conv fall 1 ns after the tenth rdy, and that breakpoint landed a hair off the simulator's own. The pulse width is now rounded up to 0.1 ns; the four corners run (bitloop deck, runs w_bl_tt to w_bl_ff_hot, 93.3 to 127.9 ns).

## cdac: MSB driver above 1.95 V at ff_hot
At ff_hot, when bit 7 steps down during a conversion, the floating top plate pulls the MSB bottom plate, held low through xn8, to -0.104 V while d8 sits at 1.9 V. xn8 and xp8 then see 2.004 V from gate to drain for a few hundred picoseconds (top-level sine run k_kick_sine_ffhot, and a step deck with the bridge's edges and with each line's own edge from OpenSTA, runs k_step_ff_bridge and k_step_ff_sta, all in a scratch copy). At tt the same case reaches 1.897 V. A pull-down of three and four times the width brought it to 1.980 and 1.965 V (runs k_step_ff_xn8m3 and k_step_ff_xn8m4), so neither was kept, and a stronger pull-down also deepens the top plate's undershoot at the MSB step (see the first cdac entry). It is open, and listed in signoff/pending.

At the same study's clear, the bottom plates still at vref are lifted by charge sharing through the floating top plate, to at most 1.284 V (n side, bit 0, ss_cold, all 512 codes, runs k_clear_ssc_*). The pull-up channels, running in reverse, return them within 0.16 mV by 12.4 ns after the clear, long before the next sample, and the pull-ups' drain junctions carry at most 52 nA for under a nanosecond (ff_hot). Nothing was changed for it.

## model: stretch SNDR at ff_hot
The model's SNDR missed the stretch row's 58.5 dB at ff_hot (56.38 dB) and just missed it at tt (58.45 dB), while ss_hot and ss_cold gave 59.12 and 60.11 dB (.ci/run of commit dd03d79, repeated in runs hs_model_base_ffhot and hs_model_base_tt on commit 2719007). We reran the model bench's sine on the parameters of those two runs with one error term removed at a time, averaging the error power over 40 noise seeds. Only the comparator's noise counts. Without it both corners reach 61.94 dB, the quantisation floor at this amplitude, and kT/C, tracking, droop, DAC settling, the offset step and the weights' mismatch each move the SNDR by less than 0.05 dB. The comparator's noise must fall from 0.47 to 0.31 LSB at ff_hot and from 0.334 to 0.33 LSB at tt. At ff_hot the latch gives the larger part (0.37 LSB against the preamplifier's 0.31 LSB, noise bench run hs_noise_base_ff_hot), because the preamplifier's gain falls to 1.7 there and the latch integrates for only 1.2 ns. The .noise contributions put most of the latch's part in its input pair and in the cross-coupled PMOS above it, whose noise reaches the outputs through the short pair's low output resistance.

We judged three changes on the schematic core in scratch copies. Each net's capacitance from the extracted core was added to the schematic as a lumped load (coupling between two signal nets counted half at each end), so the baseline A0 gives 0.478 and 0.335 LSB at ff_hot and tt against 0.477 and 0.334 LSB extracted. The noise bench was pointed at the schematic latch's nodes for these runs. Runs are named hs_ATTEMPT_BENCH_CORNER (hs_a2_noise_ff_hot, hs_a2_model_tt, hs_a2_power_tt, hs_a2_offset20_tt and so on), and A0's noise and model runs hs_noise_a0_CORNER and hs_model_a0_CORNER. Noise is the noise bench's estimate from .noise.

| | A0 | A1 | A2 | A3 |
|---|---|---|---|---|
| Change | none | latch input pair L=0.3 (from 0.15) | latch input pair L=0.5 | A2, and the preamplifier's tail at 16 fingers (20 uA) into 6 of its 8 load segments |
| Comparator noise ff_hot, preamp and latch parts (LSB) | 0.478 (0.311, 0.362) | 0.334 (0.296, 0.154) | 0.298 (0.272, 0.120) | 0.235 (0.219, 0.083) |
| Comparator noise tt (LSB) | 0.335 (0.232, 0.241) | 0.242 (0.214, 0.112) | 0.213 (0.195, 0.085) | 0.163 (0.153, 0.054) |
| Model SNDR ff_hot, tt (dB) | 56.56, 58.44 | 58.39, 59.73 | 58.92, 60.12 | 59.76, 60.92 |
| Model SNDR ss_hot, ss_cold (dB) | 58.98, 60.18 | 59.83, 60.94 | 60.18, 61.20 | 60.92, no value |
| Power at tt (uW) | 285.7 | 285.8 | 286.8 | 303.7 |
| Preamp bandwidth ss_hot (MHz) | 239.1 | 234.1 | 225.4 | 351.4 |
| Ten decisions at ss_cold, bitloop deck (ns) | 120.0 | 126.8 | 135.1 | 144.9 |
| Offset step, 20 draws at tt (LSB) | 0.112 | 0.104 | 0.088 | 0.32 |

A1 lengthens the latch's input pair. Its higher output resistance keeps the cross-coupled PMOS's noise off the outputs, and the latch's part falls by more than half. It ends 0.11 dB short at ff_hot (58.39 dB, 58.36 dB over 40 noise seeds). A2 goes on to L=0.5 and meets 58.5 dB at every corner on the schematic. The longer pair integrates more slowly, so it costs 15 ns of conversion at ss_cold and 14 MHz of preamplifier bandwidth. Added to the drawn core's 127.9 ns and 217.6 MHz, that is about 143 ns against the specification's 140 ns, and about 204 MHz against the 200 MHz row. A3 adds preamplifier gain (2.1 at ff_hot) by doubling the tail current into three quarters of the load. It clears the row with margin, but on the schematic it already misses alpha (0.99694 at ff_hot) and takes 144.9 ns at ss_cold. Its input capacitance rises to 14.9 fF, its gain falls 10% from the first decision to the last at ff_hot (offset step 0.32 LSB), its latch integrates for 5.6 ns at ss_cold, where the noise bench stops, and it costs 18 uW.

The circuit is unchanged. The stretch SNDR is reached only by A2's latch pair together with about 5 ns won back in the bit loop at ss_cold, which was not tried, and which would also need the core redrawn. The row stays on the pending list.

## logic: power after routing
Routing raised the logic's vddd power at tt from 80.2 uW (synthesised netlist, no wire capacitance) to 147.8 uW (power bench, run w_power on commit 2719007), and the total of 289.75 uW missed the specification's 250 uW stretch row. We put each group of the routed cells on its own supply in a gate-level run around the stand-in loop, with a 200 ns clock and the SDC's port loads, and averaged one conversion (scratch copy, run run_base): 55 uW went to the 52 flops that rdy clocks ten times a conversion (about 21 fJ a flop and pulse), 43 uW to the rdy clock tree with its three dummy loads, 20 uW to the DAC line drivers, 14 uW to the buffers on cmp and 15 uW to the rest. Of the drivers' share, 17 uW is the cdac's own 1.07 pF switched once a conversion. The Liberty's power tables give the flops about twice the SPICE figure, so we budget from the gate-level run.

We made three attempts in scratch copies, each timed by the flow bench with no negative slack and no router violation, and each passing the logic bench, reset test, cosim and gates smoke:

| Attempt | Setup slack | vddd | Total | Runs |
|---|---|---|---|---|
| Clock trees without dummy loads | 0.018 ns | 133.4 uW | 275.3 uW | p_a_flow, p_a_power |
| Kit clock gate (sdlclkp_1) for each of bits 1 to 8 and for the tenth rdy | 0.078 ns | 131.0 uW | 272.4 uW | p_b4_flow, p_b_power |
| Clock gates and clock trees without latency balancing | 0.137 ns | 120.4 uW | 262.7 uW | p_c2_flow, p_c_power |

Bit 9 stayed on rdy, because behind a gate its 0.5 pF DAC lines missed setup at ss_100C by 0.03 ns. The gates alone saved little, since the flow balanced the ring's tree against them with five delay buffers on rdy. With balancing off, the nine gates and the small trees under them still cost 21 uW, about what they save in the flops. The first attempt, a flow setting only, is kept (flow/config.mk). The clock gates change the logic's clocking and were not taken in. The stretch row stays missed.

## CI: over its 30 minutes
The clean-clone `.ci/run` of commit 5a6b981 took 2287 s on 8 cores. The power deck at tt (1318 s) and the power-down deck (827 s), both with the routed logic as kit cells at a 0.1 ns step cap, were the longest runs, and signoff started the power deck only after the command benches, so it alone set the end of the table. The faults then took 480 s, mostly the missing-codes fault, which runs the model over 20 draws one at a time at about 26 s a draw. About 180 s of each power deck is ngspice expanding the kit cells of the logic before the transient starts (a copy of the tt power run stopped at 2 ns took 180 s).

Both decks now cap the step at 0.2 ns. At tt the power deck reads 280.63 uW against 275.29 uW at 0.1 ns (signoff sim run n_power and the CI run of 5a6b981), with vddd 138.15 against 133.37 uW and vdda and vref within 0.6 %, and the power-down deck reads 1.2076 uA at ff_hot against 1.1756 uA. The model's block runs of one draw go four at a time (about 13 s a draw at tt instead of 27 s), and `make all` builds the routed logic, the co-simulation library and the drawn core side by side. The clean-clone `.ci/run` of commit e921edc took 1487 s, with the faults at 185 s, and ended in SIGNOFF PASS for both configurations.

## model: one offset for every decision
The model took the offset bench's figure, which times the first decision, for all ten decisions. The first decision's latch clock comes through conv's delay and every later one through rdy's, and on the drawn core of commit e921edc the later decisions flipped 1.24 mV (0.79 LSB) lower at tt with no mismatch (offset deck read at its second decision, scratch deck off_second). The first decision alone sets the transition between codes 511 and 512, so this was a mid-scale DNL that no row saw. A DC staircase through mid-scale on the whole converter at tt gave the new model's code at 24 of 25 levels and the old model's at 10 (scratch run dc_tt). The model now also reads the offset at the second decision (decision_shift_lsb). With it, the locked rows dnl and missing_codes missed at tt (1.125 LSB and one missing code over 20 draws, run r_model20_tt), and dnl_draws reached 2.31 LSB at ff_hot (r_model20_ff_hot). The difference came from the unequal kickback of the drawn core (next entries): on the redrawn core it is 0.008 LSB at tt with no mismatch, and the worst DNL over 20 draws is 0.52 LSB at tt and 0.96 LSB at ff_hot (runs rd_model20_tt and rd_model20_ff_hot).

## mismatch: a draw follows the order of the deck
A mismatch draw is dealt to the devices in the order that a deck lists them. The model's offset deck of ff_hot draw 18 gave +32.6 mV, and the same deck with two unconnected transistors ahead of the core gave -7.0 mV (scratch decks off_a and off_b). Each of the model's block decks therefore sees its own draw of the core. The first try at a balanced noise window took the offset deck's offset into the noise deck's own circuit and left the latch 30 mV off balance in draw 18. The window deck is now built from the offset deck's circuit sections in their order, so that the two share a draw.

## noise bench: window through regeneration
The noise estimate integrated the latch's noise up to the first rise of the outputs' common mode through the metastable level. In the waveforms that common mode never reaches the level while the latch integrates (0.82 V against 0.857 V at tt): it peaks, dips as one side regenerates, and reaches the level only when the winning side is near vdd. The window therefore ran through regeneration, and under mismatch it could land late in the first decision (3.47 ns at ss_cold in draw 10 against 1.55 to 2.4 ns) or, as the review found, in a later one. The window now starts at clkl's first rise and ends, within the first decision, where the common mode reaches the level or turns back, with the input balanced at the comparator's own offset. The estimate rose on the drawn core of commit e921edc: 0.371 LSB at tt, 0.373 at ss_hot (0.283 before), 0.537 at ff_hot (0.477 before), and 0.224 at ss_cold, where the crossing came first (runs r_noise2_CORNER). Over 20 draws the windows span 0.70 to 0.95 ns at ff_hot and 1.97 to 2.72 ns at ss_cold, and no run stopped.

## model: sampling instant and amplitude
The noiseless model's codes differed from the transistors' by 1.0 to 1.8 LSB rms. The held top plates match the model once a delay and a gain are taken out: -0.076 ns at tt and -0.337 ns at ss_cold, and -0.125 % at tt. The sampler deck gives that aperture only when smp falls as fast as the logic drives it (72 ps at tt); with the deck's 0.5 ns edge it was 0.08 to 0.1 ns off. First-order tracking of a sine also loses (w tau)^2/2 of amplitude, which the old model, a delayed source, lacked. Attempts at model_codes (at most 0.5 LSB):
1. Aperture from a ramp pair in the model's sampler run, the later decisions' offset and exact first-order tracking: 0.250 LSB at tt and 0.500 at ss_cold (runs r_sine_tt_a1, r_sine_ss_cold_a1).
2. As 1, with the amplitude the sampler holds at a full-scale crest from the same run: 0.000, 0.306, 0.250 and 0.177 LSB at tt, ss_cold, ss_hot and ff_hot (r_sine_CORNER_a2). Kept.

## bitloop deck: cmp never fell
flow/constraint.sdc took cmp's fall after conv from the bitloop deck, but with the +2.4 mV offset of the drawn core both residue runs decided the same way, so cmp never fell after conv in the deck. The large residue is now set against the small run's decision, and one more run covers the other sign for the shortest cycle and the first decision. The deck prints its margin against the SDC's figures (row core_sdc_margin). On the core of commit e921edc every margin was met by 10 to 82 ps.

## core layout: matching mends
The layout was mended in five steps, each checked with signoff/core.toml, the offset bench with no mismatch at tt and the preamp bench at ss_hot (runs lN_* in the helper's scratch folders, figures here for the kept steps):

| Step | Offset, tt | Preamp bandwidth, ss_hot | Ten decisions, ss_cold |
|---|---|---|---|
| none (commit e921edc) | +2.44 mV | 217.6 MHz | 127.9 ns |
| load chains to a metal vss track, ring strapped in met1 | | | 129.1 ns |
| preamplifier pair in its own n-well | +1.89 mV | | 129.6 ns |
| pop and pon crossed at the axis, load jumpers in mirrored pairs | -0.31 mV | 209.2 MHz | |
| tied dummies, outp's track as long as outn's, latch pair under the preamp's drains | -0.11 mV | 209.0 MHz | 135.7 ns |

Averaging couplings in copies of the extracted netlist found the cause of what was left after pop and pon were crossed: the packer had put all of pon's lower load jumpers beside the new vss track (pon's taps 0.5 fF more to vss than pop's). The ten decisions at ss_cold grew because the bitloop deck's residue no longer sits on top of 2 mV of offset (127.6 and 125.8 ns with a residue of 2.5 mV of either sign). An ABBA input pair for the latch passed DRC and LVS but cost 5.3 MHz of preamp bandwidth and moved the offset to +0.49 mV, so it was not kept. The cross-coupled PMOS were not put in ABBA, since their crossed tracks would load xp and xn with about 4 ns of conversion-time room left at ss_cold.

## comparator: margin at ff_hot
Over 20 draws at ff_hot the model's SNDR fell to 55.94 dB, because the preamplifier's gain is 1.7 there and the latch integrates for about 1.2 ns, so the latch's noise reaches the input almost undivided. The schematic core with lumped loads, the method of the stretch-SNDR entry above, did not reproduce the extracted core on the tight rows (266.9 MHz of preamp bandwidth at ss_hot against 217.6 MHz extracted, since it halved the couplings' Miller part), so each change was judged on a copy of the extracted core with the changed devices edited in place, which reproduced every figure of the extracted core with no edit (runs f0_*). Noise is the noise bench's estimate before its window was mended (next-but-one entry above), which reads lower at tt, ss_hot and ff_hot.

| Copy | Change | Noise ff_hot, tt (LSB) | Preamp bandwidth ss_hot | Ten decisions ss_cold |
|---|---|---|---|---|
| f0 | none | 0.477, 0.334 | 217.6 MHz | 127.9 ns |
| l1 | latch pair L=0.3 | 0.325, 0.237 | 213.4 MHz | 137.3 ns |
| l2 | latch pair L=0.5 | 0.288, 0.208 | 206.2 MHz | 148.8 ns |
| l3 | cross-coupled PMOS L=0.3 | 1.097, 0.751 | 217.6 MHz | 146.7 ns |
| r2 | loads of the 0.35 um body, 15 % more resistance | 0.425, 0.298 | 220.7 MHz | 128.2 ns |
| c1 | r2 and latch pair L=0.3 | 0.302, 0.222 | 215.9 MHz | 138.5 ns |
| c3 | r2 and latch pair L=0.5 | 0.269, 0.196 | 207.7 MHz | 151.0 ns |

The 0.35 um load body has about a third of the 0.69 um body's capacitance, which is worth 32 MHz at ss_hot with the same resistance, and r2 spends it on 15 % more load, which raises the gain at ff_hot from 1.74 to 1.98. A longer latch pair keeps the cross-coupled PMOS's noise off xp and xn, while a longer cross-coupled PMOS makes the latch far noisier.

c1 costs about 10 ns at ss_cold. The bit-loop delay's window was 1.2 ns longer at ss_cold than at ss_hot, because the balanced inverter after the starved node trips lower at cold. An inverter that trips just above the NMOS threshold moves the other way with temperature, so with a smaller capacitor every corner gets about the same DAC time (4.9 ns at ss_cold and ss_hot, 5.5 ns at tt and ff_hot after the logic's slowest DAC line), and the ready mirror at 12.5 uA saves a little more. Two charge pumps that shorten the late decisions' windows gave about 21 ns at ss_cold, but switched at the third or fourth decision rather than the fifth and kicked vbn, so neither was kept. The kept comparator is c1 with that delay (redrawn core: ten decisions 132.1 ns at ss_cold in signoff/core.toml, preamp bandwidth 215.7 MHz at ss_hot, alpha 0.99703 at ff_hot, noise 0.337 LSB at ff_hot and 0.244 LSB at tt by the mended window, runs rd_preamp_ss_hot, rd_alpha_ff_hot and rd_model_CORNER).

Over 20 draws on the redrawn core the model's SNDR is 57.73 to 58.43 dB at ff_hot and 59.29 to 59.92 dB at tt (.ci/run of commit fa1226a, and runs rd_model20_ff_hot and rd_model20_tt before it). Two rows are still missed at ff_hot, both in that CI run. The offset step reaches 2.064 LSB in draw 13, with 14 draws of 20 over 0.5 LSB, and the largest DNL 0.96 LSB in draw 17 (4 of 20 over 0.8 LSB). With the old comparator on the core before the mends the same rows gave 0.672 LSB and 2.31 LSB (runs r_offset20_ff_hot and r_model20_ff_hot). A first offset run on the redrawn core read 0.912 LSB (run rd_offset), and neither the CI run nor a rerun of the same commit (run chk_offset, 2.064 LSB) reproduced it, so that figure is not used. The DC gain's fall with common mode at ff_hot (4.7 % with the new loads, 2.7 % before) explains only a fifth of the step. When clkl rises, the latch's tail jumps and its pair's gate capacitance lifts pop and pon together by about 0.21 V at ff_hot for the whole integration (scratch probe run kick of the comparator study). At 0 V input the preamplifier's tail sits at 0.51 V, so its pair is left with 0.11 V across it and drops into triode while the latch integrates, whereas at 0.4 V it stays saturated. The preamplifier's gain during a decision therefore falls with common mode far more than its DC gain, and a draw's latch offset reaches the input by a different amount at each decision (scratch sensitivity runs inj_GROUP, a 10 mV shift on one side of the latch pair at ff_hot: 5.00 mV at the input at 0.4 V and 6.43 mV at 0 V). The longer latch pair and the larger loads both raise that lift, which is why the new comparator widens the step at ff_hot. The fix must keep the preamplifier's pair saturated through the kick at 0 V, for example with a lower output common mode or an isolating stage between the preamplifier and the latch.

## SDC: the flatter delay's windows
The new delay leaves the DAC lines less time after rdy, so the bitloop deck's margins against flow/constraint.sdc went negative: -0.94 ns at ss_cold, -0.19 ns at ss_hot and -0.48 ns at ff_hot on the DAC window, and rdy's shortest cycle at ff_hot fell to 8.85 ns against 9.5 ns (run rd_bitloop). The SDC now holds DAC windows of 3.4, 3.0 and 2.0 ns and an 8.8 ns rdy cycle, the flow meets them with 0.0127 ns of setup slack and 0.1536 ns of hold slack (run rd_flow), and the margins are 0.060, 0.014 and 0.015 ns (run rd_bitloop2).

## CI: the draw rows' time
With the power deck over two conversions (354 s at tt, signoff sim run i12_power) and the power-down deck over one period (105 s at ff_hot, run i12_powerdown), the clean-clone `.ci/run` of commit fa1226a still took 2433 s, with one design run of two simulator processes beside it. The model's 84 runs, nominal and 20 draws at four corners, took 12297 of the run's 18774 ngspice CPU seconds, and the later decisions' offset run in each draw has no stop and lasts 40 ns a trial. The planted fault cdac_bit7 reran the model's 20 draws at tt one after another (795 s), so the faults took 796 s against the 5 minutes aimed at. Both are open, and CI's wall time is listed in signoff/pending.

## comparator: the latch's kick cancelled
A third attempt at the offset step cancels the latch's kick on the preamplifier's outputs instead of living with it. Two metal capacitors (cap_vpp_01p8x01p8_m1m2_noshield, three units a side) couple clkb, which falls as clkl rises, onto pop and pon, so that the common-mode lift of about 0.2 V that left the preamplifier's pair in triode at 0 V mostly goes away. The latch pair goes back to its old gate area at L=0.3 (W=1, two fingers a side), and the loads to l=3.9 (about 39 kohm). It was judged on a copy of an extracted drawing of the comparator above with these devices edited in and the capacitors added (scratch copy fin, not a drawing of its own):

| Figure | Comparator above, or core before this stage | Kick cancelled | Runs |
|---|---|---|---|
| offset step over 20 draws, ff_hot, tt, ss_cold, ss_hot | 0.672 LSB at ff_hot before this stage | 0.304, 0.192, 0.240, 0.136 LSB | y1_offset20_ffhot, fin_offset20_CORNER |
| model over 20 draws at ff_hot: SNDR, DNL | 55.94 to 56.94 dB, 0.68 LSB before this stage | 58.01 to 58.76 dB, 0.395 LSB, no missing codes | fin_model20_ffhot |
| model over 20 draws at tt: SNDR, DNL | | 59.25 to 60.03 dB, 0.224 LSB | fin_model20_tt |
| noise at ff_hot, ss_hot (mended window) | 0.337, 0.256 LSB (CI of fa1226a) | 0.318, 0.229 LSB | fin_noise |
| preamp bandwidth, ss_hot | 215.7 MHz (CI of fa1226a) | 218.5 MHz | fin_preamp |
| alpha, ff_hot | 0.99703 | 0.997031 | fin_alpha |
| ten decisions, ss_cold | 132.1 ns (CI of fa1226a) | 124.8 ns | fin_bitloop |
| ready_lag, ff_hot and ss_cold | 0.80, 1.045 ns | 0.794, 1.045 ns | fin_ready |

It meets offset_step_corners and dnl_draws at ff_hot on that netlist. It is not in the product yet, because layout/core.py does not draw the VPP capacitors, and LVS of the present drawing would stop on them. The two capacitors must be mirror images with matched clkb wiring, placed by the latch's input pair: each swings 1.9 V onto about 25 fF, so 0.1 fF of imbalance kicks about 8 mV into the preamplifier's outputs at every decision. Each fF on pop or pon costs about 11 MHz of preamp bandwidth at ss_hot (run finc_preamp), so the drawing may add about 1.6 fF to each.

The same circuit with the latch pair at L=0.35 (scratch copy fz) goes a little further. The offset step over 20 draws is 0.336 LSB at ff_hot, 0.176 at tt, 0.240 at ss_cold and 0.112 at ss_hot (runs z1_offset20_ffhot and fz_offset20_CORNER). Over 20 draws at ff_hot the model's SNDR is 58.04 to 59.16 dB, with a DNL of 0.410 LSB and no missing codes (fz_model20_ffhot). The nominal SNDR is 58.63, 60.05, 59.93 and 61.06 dB at ff_hot, tt, ss_hot and ss_cold (fz_model), which meets the stretch row at every corner. Noise is 0.307 LSB at ff_hot (fz_noise), preamp bandwidth 216.9 MHz at ss_hot (fz_preamp), and ten decisions take 127.9 ns at ss_cold (fz_bitloop). The sine run at ss_cold converts within 125.7 ns (fz_sine_sscold). The sine runs at the other corners, the wake and power-down benches and a drawing were not run for fz.

Two points came out of this study and no row checks either yet. The model's settle term holds only while the window from rdy to the next clkl, less the logic's rdy-to-DAC-line delay, is at least 4.6 ns (5.04 ns in fz, with 2.5 to 2.9 ns of routed logic at the slow corners). vbn also moves by about ±50 mV at every decision, which decoupling in the bias block might steady. That was not tried.
