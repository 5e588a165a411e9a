# dormsar datasheet

dormsar is a 10-bit, 5 MS/s differential successive-approximation ADC, delivered as a hard macro for SKY130 at 1.8 V. It digitises shaped pulses in pixel and strip detector readout. Each rising clock edge samples the input and starts a conversion that times itself: the comparator's own ready signal clocks each of the ten bits, and the end of the tenth bit returns the switches to tracking, so all the time not spent converting is spent sampling. Between bunch trains the enable pin drops the macro to about 1.5 uA, and the first valid code comes from the third clock edge after enable rises.

The macro contains bootstrapped sampling switches, two top-plate-sampled binary cap_mim_m3_1 arrays with monotonic switching, a PMOS-input preamplifier, a StrongARM latch with an XOR ready detector and a current-starved bit-loop delay, a power-down bias mirror, and the SAR logic in sky130_fd_sc_hd cells. It needs a 0.8 V reference, a 10 uA bias current and a 5 MHz clock from the chip.

![Block diagram](block_diagram.png)

The comparator, ready detector and bit-loop delay (the core) are drawn and extracted. The sampler, the arrays and the bias block are schematics with junction areas, and the logic is routed by the OpenROAD flow. Every figure below says which of these it comes from.

## Pins

| Pin | Type | Description |
|---|---|---|
| vinp, vinn | analog in | differential input, 0.4 V common mode, full scale 2 vref alpha peak-to-peak differential (about 1.6 Vpp) |
| vref | analog in | 0.8 V reference, which supplies the DAC drivers. Drive it with at most 10 ohm. Its current is part of the conversion energy (table below) |
| ibias | analog in | 10 uA into the macro, from a PMOS mirror on vdda. With en high the pin sits at about 0.8 V. With en low the path opens and the pin rises to the mirror's supply, so it must not be fed from a source that can force a higher voltage |
| clk | digital in | 5 MHz sampling clock. The rising edge samples |
| en | digital in | high to convert, low for power-down. Sampled by clk with a 2 ns setup time. Hold it low while the supplies rise, because the logic has no power-on reset. |
| dout[9:0] | digital out | offset-binary code, changed only at the end of a conversion |
| valid | digital out | high with each code from a conversion sampled at the third or a later rising clk edge after en rises, low after an overrun |
| vdda | supply | 1.8 V analog supply |
| vddd | supply | 1.8 V digital supply (the SAR logic) |
| vss | ground | common ground |

Code 0 stands for vinp - vinn at or below -vref alpha and code 1023 for vinp - vinn at or above +vref alpha. alpha is the share of the top-plate capacitance taken by the array. It is 0.99705 at its lowest corner (ff_hot), so the converter's own full scale is a little under 1.6 Vpp.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vdda, vddd | 1.7 | 1.8 | 1.9 | V |
| Temperature | -40 | 27 | 85 | C |
| vref | | 0.8 | | V |
| vref source resistance | | | 10 | ohm |
| ibias current into the pin | | 10 | | uA |
| Input common mode | | 0.4 | | V |
| Input source resistance, each side | | | 100 | ohm |
| clk frequency | | 5 | 5 | MHz |
| clk edges (20 to 80 %) | | 0.5 | | ns |
| dout and valid load | | | 10 | fF |

Every result was simulated at four corners: tt (typical models, 1.8 V, 27 C), ss_cold (slow models, 1.7 V, -40 C), ss_hot (slow, 1.7 V, 85 C) and ff_hot (fast, 1.9 V, 85 C), with the kit's high and low resistor and capacitor corners beside the slow and fast models. Mismatch was simulated with the kit's fixed-seed draws at tt.

## Results

The table is signoff's spec/table.md from `.ci/run` on a clean clone of commit fa1226a with an empty HOME (2026-12-25), which ended in SIGNOFF PASS for the drawn core's configuration and SIGNOFF OPEN for the converter's: the offset step and the DNL over 20 draws at ff_hot are missed, and are open items. The last row is from the drawn core's own configuration. The power and power-down rows and the logic's part of each come instead from the signoff sim runs power_cells (tt) and powerdown_cells (ff_hot) of commit 102de72, which simulate the routed logic's kit cells as extracted from the kit's layouts. "On the schematic" means that the run also had the sampler, the arrays or the bias block as schematics. The sine rows and the model sample at the same instant in every period, because the logic is co-simulated with one delay an output. In the routed logic smp falls through the rising edge of start in one period and its falling edge in the next, so the sampling instant alternates between odd and even periods. These rows leave that out. It adds a tone at fs/2 - fin and raises the sine record's error. Every run that contains the core used its extracted netlist: the sine, wake, power, power-down, noise, alpha, ready, bit-loop, preamplifier and offset benches, and the model's block runs. Rows marked stretch are goals, and they gate nothing.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 32-sample sine, rms code error after a sine fit, transistors, typical | at most 0.6 | 0.2776 | LSB | tt | 0.2776 | 0.2776 | met on the schematic |
| 32-sample sine, rms code error after a sine fit, transistors, every corner | at most 0.6 | 0.3651 | LSB | ff_hot | 0.2776 | 0.3651 | met on the schematic |
| longest conversion in the 32-sample sine record, transistors with the extracted core | at most 140 | 122.36 | ns | ss_cold | 89.287 | 122.36 | met on the schematic |
| model rms code error against the transistors' on the same 32-sample sine | at most 0.3 | 0.0079 | LSB | ff_hot | 0 | 0.0079 | met on the schematic |
| code of the third sampling edge after enable rises against its settled value, DC input, transistors | at most 2 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| supply and reference pins with enable low and the clock running, transistors | at most 5 | 1.5252 | uA | ff_hot | 1.5252 | 1.5252 | met on the schematic |
| input-referred noise, estimate from .noise of the extracted preamplifier and latch plus kT/C | at most 0.45 | 0.25605 | LSB | ss_hot | 0.25605 | 0.25605 | met on the schematic |
| near-Nyquist sine at the converter's own full scale, model, worst corner | at least 56 | 58.221 | dB | ff_hot | 58.221 | 60.855 | met on the schematic |
| near-Nyquist sine at the converter's own full scale, model, worst corner (stretch) | at least 58.5 | 58.221 | dB | ff_hot | 58.221 | 60.855 | missed on the schematic (stretch) |
| largest DNL magnitude, model, worst of 20 fixed-seed mismatch draws | at most 0.8 | 0.51994 | LSB | tt sample 11 | 0.051981 | 0.51994 | met on the schematic |
| missing codes, model, worst of 20 fixed-seed mismatch draws | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| untrimmed input-referred offset, reported and not bounded | no limit | 2.296 | LSB | tt sample 1 | -13.48 | 4.888 | measured on the schematic (stretch) |
| all supply, reference and bias pins at 5 MS/s, logic included, transistors | at most 400 | 362.61 | uW | tt | 362.61 | 362.61 | met on the schematic |
| all supply, reference and bias pins at 5 MS/s (stretch) | at most 250 | 362.61 | uW | tt | 362.61 | 362.61 | missed on the schematic (stretch) |
| self-checking logic bench failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| codes converted and checked by the logic bench | at least 1024 | 1024 |  | tt | 1024 | 1024 | met |
| output bits unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack of the routed logic, slow and fast corners | at least 0 | 0.0127 | ns | tt | 0.0127 | 0.0127 | met |
| worst hold slack of the routed logic, slow and fast corners | at least 0 | 0.1536 | ns | tt | 0.1536 | 0.1536 | met |
| router violations of the routed logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| vddd pin at 5 MS/s, the routed logic's part of the power row, reported and not bounded | no limit | 220.91 | uW | tt | 220.91 | 220.91 | measured on the schematic (stretch) |
| vddd pin with enable low and the clock running, the logic's part of the power-down row, reported and not bounded | no limit | 1.255 | uA | ff_hot | 1.255 | 1.255 | measured on the schematic (stretch) |
| codes of 0 or 1023 where the driven input lies more than 3 LSB inside the nominal range, sine record | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| DAC attenuation by the top-plate parasitic, sampler, arrays and core on the top plates | at least 0.997 | 0.99703 |  | ff_hot | 0.99703 | 0.9978 | met on the schematic |
| largest gate-source, gate-drain or drain-source voltage of any sampler device, full-scale run | at most 1.95 | 1.9298 | V | ff_hot | 1.7469 | 1.9298 | met on the schematic |
| rdy behind cmp, the smaller of both decisions | at least 0.6 | 1.0454 | ns | ss_cold | 1.0454 | 1.0454 | met |
| latch evaluations in one conversion, with conv dropped after the tenth rdy | at least 10, at most 10 | 10 |  | tt | 10 | 10 | met |
| rdy pulses beyond one for each latch evaluation, residue of 0.1 LSB | at most 0 | 0 |  | tt | 0 | 0 | met |
| bit loop's falls after conv, window, shortest cycle and first decision against the logic's constraints, least margin | at least 0 | 0.0142 | ns | ss_hot | 0.0142 | 0.0597 | met |
| vbn and vbp within 1% of their final values after en rises | at most 150 | 39.166 | ns | ss_cold | 33.802 | 39.166 | met on the schematic |
| MSB step of one side, settling time constant of the top plate through the pull-ups | at most 0.7 | 0.6477 | ns | ss_cold | 0.6477 | 0.6477 | met on the schematic |
| top-plate error at the next decision after the MSB step, without redundancy | at most 0.5 | 0.29182 | LSB | ss_cold | 0.29182 | 0.29182 | met on the schematic |
| input capacitance of one side of the pair, which sets alpha with the arrays | at most 15 | 13.869 | fF | ss_hot | 12.229 | 13.869 | met |
| preamplifier -3 dB bandwidth with the latch as its load | at least 200 | 215.7 | MHz | ss_hot | 215.7 | 272.19 | met |
| tail source's drain-source voltage above its saturation voltage, both gates at 0.8 V | at least 0 | 0.085794 | V | ss_cold | 0.085794 | 0.57357 | met |
| input pair's drain-source voltage above its saturation voltage, inputs at 0 V | at least 0 | 0.17019 | V | ff_hot | 0.17019 | 0.52673 | met |
| comparator offset at each decision's common mode against the first decision's, largest difference | at most 0.5 | 0.096 | LSB | tt sample 6 | 0.016 | 0.096 | met |
| noiseless model's codes against the transistors', code by code, on the same 32-sample sine | at most 0.5 | 0.3953 | LSB | ss_hot | 0 | 0.3953 | met on the schematic |
| comparator offset step between decisions' common modes, every corner, 20 fixed-seed draws | at most 0.5 | 2.064 | LSB | ff_hot sample 13 | 0.008 | 2.064 | missed |
| near-Nyquist sine at the converter's own full scale, model, every corner, 20 fixed-seed draws | at least 56 | 57.726 | dB | ff_hot sample 14 | 57.726 | 60.969 | met on the schematic |
| largest DNL magnitude, model, every corner, 20 fixed-seed draws | at most 0.8 | 0.96184 | LSB | ff_hot sample 17 | 0.051981 | 0.96184 | missed on the schematic |
| missing codes, model, every corner, 20 fixed-seed draws | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| input-referred noise, estimate from .noise of the extracted preamplifier and latch plus kT/C, every corner | at most 0.45 | 0.33723 | LSB | ff_hot | 0.14792 | 0.33723 | met on the schematic |
| ten decisions of the drawn, extracted core's bit loop, conv rising to the tenth rdy | at most 140 | 132.07 | ns | ss_cold | 90.348 | 132.07 | met |

## Timing

| Parameter | Min | Max | Unit | Note |
|---|---|---|---|---|
| smp falling after clk rising | 1.12 | 3.37 | ns | routed logic's output delay at ff_hot and ss_cold. The switches open on this edge, so it sets the sampling instant. It alternates between odd and even periods. |
| Conversion time (conv high) | 89.3 | 122.4 | ns | longest of the 32-sample sine record, least and worst corner, limit 140 ns |
| Tracking time | 74 | | ns | the rest of the 200 ns period |
| dout and valid change after clk rising | 91 | 128 | ns | derived: the conversion time, 1.1 to 1.9 ns from conv's fall to rdy's fall (bitloop deck on the extracted core), and the routed logic's output delay of 0.7 to 3.2 ns |
| en setup to clk rising | 2 | | ns | |

A conversion runs as follows. The rising clk edge opens the sampling switches (smp falls) and raises conv. After a delay that lets the switches turn off, the latch makes the first decision, and each decision's rdy stores cmp in one flop and moves one bottom plate of the higher side from vref to ground. The bit-loop delay then starts the next decision. The tenth rdy drops conv, which resets the latch, and the fall of rdy that follows loads dout and valid. The switches then return to tracking for the rest of the period.

dout and valid change once a conversion, about 96 to 135 ns after the rising clk edge that sampled the code, and hold until the same point of the next period. They are therefore stable at the next rising clk edge, which is the edge on which to capture them. A code captured at edge N+1 was sampled at edge N.

A rising clk edge that arrives while conv is still high is ignored. The conversion in progress completes, and the code of the next conversion is marked not valid.

## Power-down and wake-up

With en low the logic is cleared and its clock gated, the bias lines go to their off rails and the ibias path opens. The macro then draws 1.53 uA from vdda, vddd and vref together at ff_hot, the worst corner for leakage, with the clock running (powerdown row, signoff sim run powerdown_cells of commit 102de72): 0.27 uA from vdda and 1.25 uA from vddd, mostly the charge of the clock's edges.

en is sampled by clk. Counting E1 as the first rising clk edge at least 2 ns after en rises:

| Edge | What happens |
|---|---|
| E1 | the clear is released, and the switches start tracking |
| E2 | a conversion runs, and its code is discarded (valid low) |
| E3 | the first conversion whose code is valid |

The bias lines settle within 1 % in 39.2 ns after en rises (biaswake deck at ss_cold, the slowest corner, against 150 ns), well before E2. The code sampled at E3 for a DC input equals its settled value (0 LSB of error) at every corner, with en rising 2 ns before an edge, just after one, and inside the setup window (wake row). An en edge inside the setup window moves the sequence by one clk edge at most.

## Power

At 5 MS/s and tt, with a near-Nyquist full-scale sine, the macro takes 362.6 uW from all its pins (power row, signoff sim run power_cells of commit 102de72): 95.0 uW from vdda, 220.9 uW from vddd, 28.8 uW from vref and 17.9 uW at the ibias pin. The logic's kit cells are simulated as Magic extracts them from the kit's layouts, with their junction areas and internal capacitances, and each routed net carries its wire capacitance from the routed layout. The power deck averages the first two conversions with its step capped at 0.2 ns, which reads 0.4 % below a 0.1 ns cap (364.1 uW, scratch copy p01 of that run). The power of one conversion moves with its code: over five conversions from 500 to 1500 ns a copy of the deck read 370.8 uW where its first two read 362.9 uW (scratch copy p5 of that run). The split by block comes from a copy of the power deck with each block on its own supply, run beside that power run's folder by scripts/power_split.py (`make doc`) on the same extracted cells, whose blocks add up to the vdda pin within 0.03 %: samplers 9.2 uW, core 68.1 uW, bias 17.8 uW, DAC drivers and vref 28.8 uW, logic 221.1 uW and the ibias pin 17.9 uW. The logic takes about 60 %, most of it in the flops that rdy clocks ten times a conversion, the rdy clock tree and the DAC-line drivers, whose load is the cdac inverters' gates. The stretch goal of 250 uW is missed.

![Power by block](power_split.png)

## Noise and offset

The input-referred noise is 0.256 LSB rms at ss_hot, the row's corner, and 0.337 LSB at ff_hot, the worst corner (noise bench, CI run above). It is an estimate from .noise of the extracted preamplifier and of the latch held in evaluation over its integration window, from clkl's rise to where the outputs' common mode reaches the metastable level or turns back, plus kT/C of the sampled capacitance. ngspice has no periodic noise analysis, so the noise of the clocked comparator is not simulated in a transient.

The offset is untrimmed. Over 20 fixed-seed mismatch draws the model's input-referred offset spans about -16 to +7 LSB, set mostly by the preamplifier's input pair. Between the first decision's common mode (0.4 V) and the last (0 V) the comparator's offset moves by at most 0.22 LSB at tt, ss_cold and ss_hot, but by up to 2.06 LSB at ff_hot, where the latch's kick leaves the preamplifier's pair in triode at the last decisions and the model's DNL reaches 0.96 LSB in the worst draw. This is open.

Best, median and worst over the 20 draws at each corner, from the CI run above (scripts/draw_summary.py):

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| comparator noise (LSB rms) | 0.233 / 0.244 / 0.258 | 0.142 / 0.149 / 0.159 | 0.248 / 0.256 / 0.271 | 0.324 / 0.335 / 0.357 |
| SNDR (dB) | 59.9 / 59.6 / 59.3 | 61 / 60.8 / 60.7 | 59.5 / 59.3 / 59 | 58.4 / 58.1 / 57.7 |
| largest DNL (LSB) | 0.052 / 0.138 / 0.52 | 0.287 / 0.347 / 0.444 | 0.578 / 0.643 / 0.778 | 0.175 / 0.474 / 0.962 |
| untrimmed offset (LSB) | -13.48 to +4.89, median -0.67 | -13.24 to +5.70, median -0.84 | -13.67 to +5.02, median -0.68 | -16.38 to +6.60, median -0.50 |
| offset step (LSB) | 0.016 / 0.04 / 0.096 | 0.008 / 0.048 / 0.192 | 0.016 / 0.08 / 0.224 | 0.048 / 0.728 / 2.06 |
| noise estimate with kT/C, no mismatch (noise bench, LSB rms) | 0.244 | 0.148 | 0.256 | 0.337 |

## Curves

![Spectrum of the model at its worst corner](model_spectrum.png)

The model's near-Nyquist full-scale sine at its worst SNDR corner. It is drawn by scripts/plot_spectrum.py (`make doc`) from the model bench's record of the CI run above (run dormsar, ff_hot): 58.22 dB SNDR, 9.38 bit ENOB, input at 2.489 MHz in bin 2039 of 4096 conversions.

![DNL and INL of the worst draw](model_transfer.png)

DNL and INL of the worst of the 20 mismatch draws at every corner, from the model's slow ramp. It is drawn by scripts/plot_transfer.py from the same run's draws. The worst draw (ff_hot sample 17) has a DNL of 0.962 LSB, an INL of 0.953 LSB and no missing codes.

![One conversion on transistors](conversion_tt.png)

One conversion of the transistor sine run at tt: both top plates, rdy and conv. It is drawn by scripts/plot_conversion.py from the sine bench's tt record of the same run, for the conversion at 3.70 us (99.7 ns, code 964). The top plates step down monotonically and return to tracking when conv falls.

![Drawn core](core_layout.png)

The drawn core, 40.3 x 61.4 um: the preamplifier's load resistors at the top, its common-centroid input pair in a well of its own, the latch, mirror-symmetric about the vertical axis, and the ready detector and bit-loop delay at the bottom. Picture from scripts/plot_layout.py (`make doc/core_layout.png`) of the layout that `make layout` writes.

## Integration notes

- Feed ibias from a PMOS mirror on vdda. With en low the pin floats up to that supply.
- Drive vref from a low-impedance source of at most 10 ohm. The arrays carry 2.4 pF of their own for the fast edges. Larger decoupling inside the macro made the droop at each decision worse in simulation, because it returns the MSB step's charge during the next decision.
- The input is sampled on the top plates through a switch of about 100 ohm, so the driver must settle into 15 to 18 pF per side within the tracking time.
- dout and valid are driven by sky130_fd_sc_hd cells and were timed into 10 fF.

## Open items

- The sampler, the arrays and the bias block are not drawn, so the macro has no full layout yet.
- The comparator's offset step and the DNL over mismatch draws at ff_hot are over the project's own limits of 0.5 and 0.8 LSB (results table).
- The stretch goals of 58.5 dB SNDR (at ff_hot) and 250 uW are missed (results table). The attempts are recorded in the project's design failures.
- At ff_hot the MSB driver of each array sees 2.004 V from gate to drain for a few hundred picoseconds when bit 7 steps down, against the 1.95 V that every device is held to (top-level sine run k_kick_sine_ffhot, outside CI). It is open, with no row yet.
