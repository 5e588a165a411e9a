Design review
=============

The plan was reviewed before design work. The review worked concrete cases through the plan
and kept only faults it could show with a failing case. A second reading of the plan and the
specification added the last four cases (C1 to C4). The table keeps each failing case, its
severity, the fix, and the test or run that covers it. Every case here is covered by a row,
bench or fault that CI runs. An open case is also listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold the MSB step draws 2 pC through pull-ups sized only for the restore in
       tracking (1.5 kohm). The top plate undershoots to about 0.77 V below its start and
       recovers with 3.8 ns, leaving about 64 LSB at the next decision.
     - serious
     - The pull-ups of one side in parallel, times 2.5 pF, stay at or below 0.7 ns at
       ss_cold, in a well tied to vref, with decoupling on vref inside the cdac.
     - dacstep deck at ss_cold (error at the next decision, lowest top plate); function and
       conversion_time rows
   * - R2
     - With both edges of clkl starved, a decision takes about 14 ns at ss_hot and a
       conversion 132 to 135 ns, against 140 ns.
     - serious
     - Only the edges after rdy and conv rise are starved. The window is budgeted as
       logic plus DAC plus preamplifier recovery, and clkl is gated by conv and conv_d.
     - bitloop deck (cycle, window, evaluations per conversion); conversion_time row
   * - R3
     - rdy lagged cmp by 0.15 ns, less than a flop's setup at ss_n40C_1v60 with its
       enable mux. A missed bit pulls the wrong side, and d_cosim would not show it.
     - serious
     - rdy lags cmp by at least 0.6 ns at ss_cold. Only cmp is stored, and the DAC lines
       follow from the stored bits. rdy is a clock in the flow's constraints.
     - row ready_lag (ready deck) at ss_cold; row setup_slack (flow bench, cmp's input delay
       against rdy in the SDC); fault flow_slow_corner
   * - R4
     - done loaded dout on the same rdy edge that stored bit 0. Hold repair in the gates
       would capture the old bit and lose the LSB of every odd code.
     - serious
     - dout and valid load on the falling edge of the tenth rdy.
     - logic bench codes; sine rows; rows setup_slack and hold_slack (flow bench, load edge
       on rdy's fall in the SDC)
   * - R5
     - With the clear released by en directly, the first conversion ran on a dead bias,
       swallowed E2 and left E3 about 10 ns of tracking.
     - serious
     - The clear is released through a synchronizer on clk, so tracking starts at E1. E2's
       code is discarded and E3's is the first valid one. The bias settles within 1% in
       150 ns. An edge during a conversion is ignored and the next code marked not valid.
     - wake row (en 2 ns before an edge, 1 ns after one and inside the setup window);
       biaswake deck; logic bench wake and overrun cases
   * - R6
     - At done the top plates sit near 0 V, and a boosted gate at vin + vdd puts 2.7 V
       across gate and drain of the switch at ff_hot.
     - serious
     - The DAC clears before smp rises, and the switch turns on in two steps, gate to vdd
       first. The 1.95 V rule covers gate-source, gate-drain and drain-source.
     - sampler deck at ff_hot, largest terminal voltage of every device held to 1.95 V by
       the row sampler_stress
   * - R7
     - With 3 x 3 um units and a 30 ohm sampler, alpha is about 0.994 and the crests
       overrange by 3 LSB.
     - serious
     - 4 x 4 um units, a sampler of about 100 ohm, an input pair of at most 15 fF, and
       alpha of at least 0.997 at ff_hot.
     - alpha deck and its row at every corner; sine rows
   * - R8
     - A full-scale sine clips on one crest with any normal offset, so sndr fails for most
       draws.
     - serious
     - The converter's own full scale is 2 vref alpha. Sine fits leave out saturated codes
       and count them, and samples are kept off the crests.
     - sine bench (saturated count); rows sndr and offset (model bench)
   * - C1
     - The comparator's offset moves with its input common mode, which falls from 0.4 V to
       0 V during a conversion. A single offset per draw in the model hides the DNL this
       causes around the MSB transition.
     - serious
     - The model takes the comparator's offset at the common mode of each decision, from
       a mismatch run per draw.
     - rows dnl and missing_codes over 20 draws at tt (model bench, offset at five common
       modes a draw); fault cdac_bit7
   * - C2
     - The sine and noise benches would use the schematic core even once it is drawn, so a
       slower extracted bit loop could pass conversion_time.
     - serious
     - Once drawn, the core's extracted netlist is what signoff hands to every bench that
       lists the core. The noise bench needs the preamplifier outputs and clkl labelled
       in the layout.
     - conversion_time and noise rows on the extracted core; the noise bench stops on a
       schematic core or a missing label (tests/test_noise_core.py)
   * - C3
     - With en low the 10 uA into ibias still flows to vss through the diode, so the
       macro takes about 14 uA in power-down while a deck that sums only the supplies
       passes.
     - serious
     - en low opens the ibias path. The benches feed the pin from a PMOS mirror on vdda,
       and the power-down current includes the ibias pin.
     - powerdown row; biaswake deck (pin current with en low)
   * - C4
     - Saturated codes are left out of the fit without a check, so a short input range or
       a logic fault returning 0 or 1023 mid-scale would pass.
     - serious
     - The sine bench counts codes of 0 or 1023 whose driven input lies more than 3 LSB
       inside the nominal range, held to zero, and alpha is held to at least 0.997.
     - rows sine_saturation and alpha

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 40 35 25

   * - Finding
     - Fix
     - Covered by
   * - Logic power about 100 uW, not 80
     - budget corrected
     - power row
   * - A power deck over the whole record would take over an hour
     - average five whole clock periods after one
     - power row
   * - A noiseless transistor run against a noisy model spends 0.12 LSB of the agreement gap
     - the model runs without noise for model_agreement
     - row model_agreement (sine bench, noiseless model)
   * - A latch at a DC operating point has no gain, so .noise misses its noise
     - hold the latch in evaluation at balance over its regeneration window
     - noise row, with the latch share printed
   * - Off-sampler leakage at ff_hot, 20 to 50 nA, about 0.2 LSB over 100 ns
     - measured in the sampler deck, and by the model bench for its sampler
     - sampler deck; model bench
   * - Both latch buffers can read 1 near metastability and pulse rdy twice
     - buffers trip well away from the balanced level
     - bitloop deck with a residue of 0.1 LSB
   * - A tied latch on an exactly balanced DC input can stall the loop
     - DC inputs away from transitions, and the overrun rule recovers
     - wake row, logic bench overrun case
   * - Tail headroom of a pfet_01v8 pair with both gates at 0.8 V at ss_cold
     - low-threshold pair, output common mode 0.2 to 0.3 V
     - preamp deck at ss_cold and ff_hot
   * - Gate-to-bulk of the main switch reaches 2.7 V
     - the rule is stated for gate-source, gate-drain and drain-source
     - sampler deck
   * - en used raw as the clear gives flops different recovery times
     - clear released through the synchronizer
     - logic bench reset case
   * - Logic flops clocked in power-down cost 0.14 uA each
     - clk gated with en
     - powerdown row

Review of the whole converter
-----------------------------

The whole converter on its schematic (commit 0a1b709) was reviewed by reading the circuit
files and the logic, by a clean-clone CI run, by the waveforms of one conversion at tt and
ss_cold, and by cases run outside CI. A reading of the plan for the drawn core added N1 to N3.
V7 came with the routed logic, and V8 from a study of the arrays' bottom plates at the clear.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - V1
     - Over 20 draws at tt the comparator's offset spanned -23 to +18 mV and moved by up to
       0.49 LSB between the first decision's common mode (0.4 V) and the last (0 V), because
       the preamplifier's gain fell 6% over that range and divided the latch's own offset.
     - The input pair at L=0.5 keeps the gain within 2% over the common-mode range at every
       corner, with a wider tail and bias diode for its headroom. The split devices are
       simulated as their drawn fingers, with mult for their mismatch.
     - row offset_step over 20 draws at tt on the extracted core (offset bench)
   * - V2
     - Alpha had 1.8 fF of room at ff_hot, and the drawn input wiring lands on the top plates.
     - The core's input ports are placed at the input pair, and the drawn inputs are short
       tracks away from the supply rails (2.3 fF on inp in extraction, signoff sim run
       w_alpha). The pair was not widened, and the gain comes from the loads.
     - row alpha on the extracted core
   * - V3
     - The ready and preamp decks included the part files, so once drawn their rows would
       judge schematics without wire loads.
     - Both decks instantiate the core and probe its ports and labelled nets. The part decks
       stay in bench/parts as design aids, without rows.
     - rows ready_lag and preamp_* on the extracted core
   * - V4
     - bench/noise.py kept its own environment check, ngspice runner and error class.
     - One copy of each in dormsar/runner.py and dormsar/measure.py.
     - noise row (bench runs through the shared runner)
   * - V5
     - The power and power-down decks repeated one fixture.
     - bench/fixture/power.sp, included by both.
     - power and powerdown_current rows
   * - V6
     - `make sine` stopped with Error 1 before the plot, because signoff sim exits non-zero
       while model_agreement is unmeasured.
     - The job reports signoff's verdict and goes on to the codes and the plot. Its own
       status is that of the record, which fails when codes are missing or short.
     - `make sine` on a clean clone
   * - V7
     - The bridge delays came from OpenSTA with every output loaded by 10 fF, so each DAC line
       switched 0.83 ns after rdy at ss_cold in the transistor benches. A DAC line drives its
       bit's inverter in the cdac, whose gate is 0.5 pF for bit 8, and a register cell alone
       would take several ns.
     - The SDC loads each DAC line with its inverter's gate charge and gives it the bit loop's
       window less the 4.6 ns of DAC step and preamplifier recovery. The routed logic drives the
       MSB lines through large buffers, and the bridge delays come from the routed netlist at
       the SDC's loads (2.2 to 3.6 ns at ss_cold).
     - row setup_slack (flow bench); sine rows and conversion_time with the routed delays; the
       power row, in which the logic now draws 148 uW at tt (power_stretch is missed, see
       signoff/pending)
   * - V8
     - At ff_hot, when bit 7 steps down, the floating top plate pulls the MSB bottom plate,
       held low through its driver, to -0.104 V while that driver's input sits at 1.9 V, so
       the driver's devices see 2.004 V from gate to drain (top-level sine and step runs in a
       scratch copy). Only the sampler's devices are held to the 1.95 V rule by a row.
     - Open. A pull-down of three or four times the width still gave 1.980 and 1.965 V, and a
       stronger pull-down deepens the top-plate undershoot at the MSB step.
     - none yet (dac_driver_stress in signoff/pending)
   * - N1
     - The layout fault planned for core_conversion_time could not fail it, since the loop
       had about 38 ns of room at ss_cold.
     - The layout fault is aimed at alpha: an input-pair dummy tied to an input.
     - fault dummy_on_input
   * - N2
     - An offset ramp over microseconds would take about 250 s a draw, and the model and its
       fault would run it again for every draw.
     - The offset bench bisects over short transients of one decision each.
     - offset bench run time, and the model bench's; CI wall time in the README
   * - N3
     - A signed agreement figure is negative at ss_cold and would fail.
     - rms_gap_lsb is the magnitude of the difference.
     - row model_agreement (sine bench prints rms_gap_lsb)

Review of the drawn core, the model, the routed logic and the datasheet
-----------------------------------------------------------------------

The drawn core, its extraction, the model and the routed logic were reviewed after the first
datasheet (clean-clone CI run of commit 2fd470d), with the model and offset benches over 20 draws
at ff_hot and a reading of the layout scripts and the extracted netlist. The cases below are
those that the comparator and the redrawn core answer, W17, which the power benches answer,
and W18, which the documents answer. The logic's cases (W3, W8 to W12 and W16) come with the
rebuilt logic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - W1
     - Over 20 draws at ff_hot the model's SNDR spans 55.94 to 56.94 dB, the comparator noise
       reaches 0.518 LSB, the DNL 0.68 LSB and the offset step 0.67 LSB, because the
       preamplifier's gain falls to 1.7 there and the latch integrates for about 1.2 ns.
     - The latch's input pair at L=0.3 and loads of the 0.35 um res_high_po body with 15 %
       more resistance raise the gain at ff_hot to 1.98 and take the noise there to 0.34 LSB.
       A bit-loop delay that trips near the NMOS threshold gives back the time at ss_cold.
       The offset step and the DNL at ff_hot are still over their rows in a few draws (open,
       in signoff/pending).
     - rows sndr_draws, dnl_draws, missing_codes_draws, noise_corners and offset_step_corners
       over 20 draws at every corner
   * - W2
     - A low-noise mode for the late decisions brings a step between the modes of about 10 LSB
       in a bad draw, which would take out the codes next to every multiple of 8.
     - No mode. The normal comparator must meet the rows by itself.
     - rows noise_corners and offset_step_corners
   * - W4
     - The noiseless model's codes differed from the transistors' by 1.0 to 1.8 LSB rms while
       the fitted gap stayed under 0.04 LSB: an alternating error at ss_cold from a sampling
       instant about 0.5 ns late, and a constant 0.75 to 1 LSB at tt and ff_hot.
     - The model samples with the aperture and the held amplitude of its own sampler run,
       tracks a sine to first order exactly, and takes the later decisions' offset from the
       offset deck read at the second decision.
     - row model_codes (sine bench, every corner)
   * - W5
     - The noise method's window, the first rise of the latch outputs' common mode through the
       metastable level, could land on a later decision under mismatch.
     - The window runs from clkl's first rise to where the outputs' common mode reaches the
       metastable level or turns back, within the first decision only, from a balance at the
       comparator's own offset in the same draw.
     - noise row and noise_corners; the model bench over 20 draws at every corner
   * - W6
     - The drawn core's +2.4 mV systematic offset came from unequal kickback of the latch onto
       pop and pon. The load resistors returned to vss through the guard ring's local
       interconnect, the latch had no dummies, the preamplifier's pair shared its n-well with
       the latch's switching PMOS, and outp and outn carried 8.4 and 11.0 fF.
     - pop and pon cross at the axis and their load jumpers are mirrored in pairs, so each
       coupling to the latch differs by under 0.01 fF. The load chains end on a metal vss track
       and the ring is strapped in met1. Tied dummies end every latch row. The pair has its
       own n-well with a tap ring. outp's track through the gap is as long as outn's. The
       systematic offset is -0.11 mV (offset bench, tt, no mismatch).
     - offset bench's nominal run; pex and LVS in signoff/core.toml; offset_step
   * - W7
     - flow/constraint.sdc held the core's figures by hand from the bitloop deck, so a redrawn
       core would leave setup_slack and hold_slack passing against old numbers.
     - The bitloop deck prints its margin against the figures that it reads from the SDC.
       With the new delay the SDC holds DAC windows of 3.4, 3.0 and 2.0 ns and an 8.8 ns rdy
       cycle, and the flow was rerun.
     - row core_sdc_margin (bitloop deck, every corner)
   * - W13
     - The power deck (1318 s) and the faults (480 s) alone made CI's 30 minutes, and the draw
       rows add about 1,700 CPU-seconds.
     - The power deck averages the first two conversions and the power-down deck one period,
       both at a 0.2 ns step cap. CI prints each bench's run and ngspice CPU seconds.
     - the wall time and the table by bench that .ci/run prints
   * - W15
     - The layout mends could use up preamp_bandwidth's room at ss_hot, about 18 MHz at 12 MHz
       per fF on pop or pon.
     - Mirrored and crossed wiring instead of shields. The capacitance on pop and pon rose by
       about 0.4 fF and the bandwidth fell from 217.6 to 209.0 MHz at ss_hot.
     - row preamp_bandwidth on the extracted core
   * - W17
     - The power decks ran the logic on the kit's plain cell netlists, without junction areas
       or internal capacitance, 85 uW low at tt.
     - signoff simulates the cells extracted from the kit's layouts.
     - rows power, powerdown_current, power_logic, powerdown_logic
   * - W18
     - The documents left out that the routed logic's sampling instant alternates between odd
       and even periods, and that en must be low at power-up, with no power-on reset.
     - Stated in the README and the datasheet.
     - no test, documents only
