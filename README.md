# dormsar

dormsar is a 10-bit, 5 MS/s differential SAR ADC hard macro on SKY130 at 1.8 V, for detector readout. The rising clock edge starts a conversion, the comparator's own ready signal clocks each bit, and the end of the tenth bit returns the switches to tracking, so all the time not spent converting goes to sampling. Between bunch trains the enable pin drops the macro to microamps, and the first valid code comes from the third clock edge after enable rises.

![Block diagram](doc/block_diagram.png)

The analog blocks are hand-written SPICE on the SKY130 kit's devices, one block a file in `circuit/`: bootstrapped sampling switches, a top-plate-sampled binary cap_mim_m3_1 DAC per side with monotonic switching, a PMOS-input preamplifier with res_high_po loads, a PMOS-input StrongARM latch with an XOR ready detector and a current-starved bit-loop delay (together the core), and a bias block that mirrors the 10 uA reference. The SAR register and conversion control are synthesisable SystemVerilog in `rtl/`, simulated inside ngspice through d_cosim and Verilator.

## Results

The table is signoff's spec/table.md from `.ci/run` on a clean clone of commit fa1226a with an empty HOME (2026-12-25, 2433 s wall time on 8 cores, with one design run of two simulator processes beside it), which ended in SIGNOFF PASS for signoff/core.toml and SIGNOFF OPEN for signoff/dormsar.toml: two of the project's own rows over 20 draws at every corner, the offset step and the DNL, are missed at ff_hot and stand in `signoff/pending` with their attempts in doc/failures.md. The last row is signoff/core.toml's. The power and power-down rows and the logic's part of each come instead from the signoff sim runs power_cells (tt) and powerdown_cells (ff_hot) of commit 102de72, which simulate the routed logic's kit cells as extracted from the kit's layouts. "On the schematic" means that the run also had the sampler, the arrays or the bias block as schematics. The sine rows and the model sample at the same instant in every period, because the logic is co-simulated with one delay an output. In the routed logic smp falls through the rising edge of start in one period and its falling edge in the next, so the sampling instant alternates between odd and even periods. These rows leave that out. It adds a tone at fs/2 - fin and raises the sine record's error. Rows marked stretch are goals and gate nothing: the stretch SNDR (at ff_hot) and the stretch power are missed. The power deck averages the first two conversions at a 0.2 ns step cap, which reads 0.4 % below a 0.1 ns cap (364.14 uW in scratch copy p01 of the run power_cells). Over five conversions from 500 to 1500 ns a copy of the deck read 370.83 uW where its first two read 362.88 uW (scratch copy p5 of the run power_cells), because the power of one conversion moves with its code. The datasheet is doc/datasheet.md.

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

The core (preamplifier, latch, ready detector and bit-loop delay) is drawn and extracted, and every bench that lists it or instantiates the top level simulates its extracted netlist: the sine rows (function_tt, function, conversion_time, sine_saturation), wake_first_code, the power and power-down rows, noise, alpha, ready_lag, the two bit-loop rows, the four preamplifier rows, offset_step, and core_conversion_time in signoff/core.toml. The sampler, the arrays and the bias block are still schematics with junction areas, which is why signoff marks most of those rows "on the schematic" as well. signoff/core.toml judges the drawn core alone: DRC in the kit's KLayout deck and Magic's full rules, LVS, capacitance extraction, and core_conversion_time at the four corners.

![32-sample sine at tt](doc/sine_tt.png)

The sine record above is from the CI run of commit 8e338b1, before the logic was routed.

### Mismatch

Best, median and worst of the comparator's noise, the model's SNDR and DNL, and the offset bench's step over 20 fixed-seed mismatch draws at each corner, with the untrimmed offset's span and median, from the CI run above (scripts/draw_summary.py). The last line is the noise bench's estimate with no mismatch, the figure that the noise row holds at ss_hot and noise_corners at every corner. The model and the offset bench each draw their own mismatch of the core (see Model), so a draw's offset step and DNL are not of the same circuit.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| comparator noise (LSB rms) | 0.233 / 0.244 / 0.258 | 0.142 / 0.149 / 0.159 | 0.248 / 0.256 / 0.271 | 0.324 / 0.335 / 0.357 |
| SNDR (dB) | 59.9 / 59.6 / 59.3 | 61 / 60.8 / 60.7 | 59.5 / 59.3 / 59 | 58.4 / 58.1 / 57.7 |
| largest DNL (LSB) | 0.052 / 0.138 / 0.52 | 0.287 / 0.347 / 0.444 | 0.578 / 0.643 / 0.778 | 0.175 / 0.474 / 0.962 |
| untrimmed offset (LSB) | -13.48 to +4.89, median -0.67 | -13.24 to +5.70, median -0.84 | -13.67 to +5.02, median -0.68 | -16.38 to +6.60, median -0.50 |
| offset step (LSB) | 0.016 / 0.04 / 0.096 | 0.008 / 0.048 / 0.192 | 0.016 / 0.08 / 0.224 | 0.048 / 0.728 / 2.06 |
| noise estimate with kT/C, no mismatch (noise bench, LSB rms) | 0.244 | 0.148 | 0.256 | 0.337 |

## Drawn core

![Drawn core](doc/core_layout.png)

The comparator sits above the bit loop, 40.3 x 61.4 um in all (2473 um² of drawn shapes in signoff's figures of the CI run above; `make layout`, picture from `make doc/core_layout.png`). From the top: the preamplifier's eight-segment load resistors, interdigitated in pairs with their jumpers packed in mirrored pairs, and their chain ends on a metal vss track inside a guard ring strapped in met1. Below them the preamplifier's input pair in D A B B A D, in an n-well of its own with an n-tap ring, with dummies at both ends and the tail's halves at the row's ends. Its outputs pop and pon cross at the axis between two tracks, so that each couples equally to the latch's inner nodes and tail. Then the latch, mirror-symmetric about the vertical axis with tied dummies at the ends of every row and its input pair under the preamplifier's drains, with clkl entering on the axis, and at the bottom the ready detector and the delay, with outp and outn crossing the gap on tracks of equal length. Nets are joined across the routing channels by met3 straps at their own devices. Each transistor that is split into fingers is written in its circuit file as its drawn finger (w) with their count (m and mult), because the kit's model bins on the finger's width, and the layout script reads every device's size from there and stops where fingers differ. With no mismatch the drawn core's offset is -0.09 mV at tt (offset bench, run rd_offset_tt).

## Ports

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | in | analog input, 1.6 Vpp differential at 0.4 V common mode, driven through 100 ohm per side |
| vref | in | 0.8 V reference that supplies the DAC drivers, driven through 10 ohm |
| ibias | in | 10 uA into the macro. With en high it is sunk by an NMOS diode at about 0.8 V. With en low the path is opened, so the pin draws no current and rises to the feeding source's supply, which must therefore be a current source on vdda (a PMOS mirror) and not one that can force a higher voltage |
| clk | in | 5 MHz sampling clock, the rising edge samples |
| en | in | high to convert, low for power-down and to clear the logic. It is sampled by clk with a setup time of 2 ns. Hold it low while the supplies rise, because the logic has no power-on reset. |
| dout[9:0] | out | offset-binary code, changed only after a conversion. Read it at the next rising clk edge |
| valid | out | high with each code from a conversion sampled at the third or a later rising clk edge after en rises, low after an overrun |
| vdda, vddd | supply | 1.8 V analog and digital supplies |
| vss | ground | common ground |

The full scale is 2 vref alpha, where alpha (0.99705 to 0.99781 over the corners in the results table's run) is the DAC's share of the top-plate capacitance. A 1.6 Vpp input therefore reaches past each end of the code range at its crests, which is why the sine record keeps its samples off the crests.

## Getting started

The EDA tools come with the machine: ngspice with d_cosim, Verilator, Yosys (with read_slang), OpenSTA, OpenROAD with the OpenROAD flow scripts under `FLOW_HOME`, Icarus Verilog, KLayout, Magic, Netgen and the SKY130 kit under `PDK_ROOT`. The project also needs `signoff`, its sign-off command. Only a `SIGNOFF PASS` from it is signed off. `SIGNOFF OPEN` means that every failure is on the pending list, which is not a sign-off.

Two commands do the whole set-up on a fresh machine (Python packages from `requirements.txt`, the logic's Verilator library, the routed logic and its timing, and the drawn core):

```
make sine    # the whole converter on a 32-sample sine at tt: codes, figures and build/signoff/sine/spec/sine/tt/sine.png
make test    # measurement tests, logic bench, reset test and co-simulation smoke runs
```

`make doc` redraws the datasheet's curves from the last whole signoff run of signoff/dormsar.toml in `build/signoff/dormsar` (the power split runs its own deck, about 20 minutes).

`make sine` prints signoff's verdict on the sine bench's rows (including model_agreement), then the codes and the plot. Where a row is not met, the job says so and goes on to the plot. The job's own exit status is that of the record: it fails when the codes are missing or short.

`signoff run signoff/dormsar.toml` runs every bench at every corner and judges the specification's rows, and `signoff run signoff/core.toml` checks the drawn core. `.ci/run` installs, builds, calls `make test`, runs `signoff run` on each configuration in `signoff/` and prints the time that each bench took and `signoff/pending`.

### CI time

The time by bench of the CI run above (scripts/ci_times.py). Run seconds add up each run's wall time over its corners and draws, and ngspice CPU seconds add up every ngspice run inside, each on one thread. The model's block runs of one draw go four at a time, so its CPU seconds exceed its run seconds. The 84 model runs (nominal and 20 draws at four corners) take two thirds of the CPU, and the planted fault cdac_bit7 reruns the model's 20 draws at tt one after another (795 s). The run took 2433 s, over the 30 minutes that CI aims at, which `signoff/pending` lists.

| Bench | Runs | Run seconds | ngspice CPU seconds |
|---|---|---|---|
| model | 84 | 6495 | 12297 |
| sine | 4 | 1495 | 1686 |
| fault cdac_bit7 | 1 | 795 | 1357 |
| offset | 80 | 1011 | 1011 |
| wake | 4 | 843 | 837 |
| power | 1 | 685 | 685 |
| bitloop | 4 | 478 | 478 |
| powerdown | 1 | 204 | 204 |
| noise | 4 | 102 | 99 |
| sampler | 4 | 63 | 63 |
| fault dummy_on_input | 1 | 13 | 20 |
| alpha | 4 | 18 | 18 |
| biaswake | 4 | 7 | 7 |
| fault overrun_quality | 1 | 6 | 0 |
| flow | 1 | 5 | 0 |
| fault ready_mirror_width | 1 | 4 | 3 |
| ready | 1 | 4 | 4 |
| preamp | 4 | 4 | 4 |
| fault flow_slow_corner | 1 | 3 | 0 |
| dacstep | 1 | 1 | 1 |
| logic | 1 | 0 | 0 |
| all | 207 | 12235 | 18774 |


## How it works

A conversion starts on the rising clk edge: the sampling switches open, and the logic raises conv. The latch is clocked by clkl, which is conv AND a delayed conv AND NOT a delayed rdy, so each decision starts a fixed delay after the previous one has been stored and the DAC has moved. The ready detector raises rdy when one latch output falls, at least 0.6 ns after the comparator output cmp is valid. Only cmp is stored, on rdy, and each DAC line is a flop loaded from it, so the DAC moves glitch-free. Both DACs start with every bottom plate at vref and switch one side down per decision (monotonic switching), so the comparator's input common mode falls from 0.4 V towards 0 V during a conversion. The tenth rdy's falling edge loads dout and valid and ends conv, and the switches return to tracking.

With en low the logic is cleared and its clock gated, the bias lines go to their off rails and the ibias path opens. The clear is released through a synchronizer on clk, so tracking starts at the first edge after en rises (E1), the conversion started at E2 is discarded and E3's is the first valid one. A clock edge during a conversion is ignored, and the next code is marked not valid.

## Routed logic

`flow/` holds the configuration, constraints and hooks for the stock OpenROAD flow scripts (under `FLOW_HOME`), which synthesise sar_logic from `rtl/` onto sky130_fd_sc_hd, place it, build clock trees for clk and rdy, route it, and repair it at the slow (ss_n40C_1v60) and fast (ff_100C_1v95) Liberty corners together (`make flow`, work folder `build/flow`). `flow/constraint.sdc` declares clk (200 ns), rdy (8.8 ns, the fastest bit cycle) with its falling edge as the load edge of dout and valid, cmp's input delay against rdy with the 0.6 ns lead that the ready detector guarantees, and the DAC lines' output budget after rdy. The core's figures that it uses come from the bitloop deck on the extracted core, which reads them back from the SDC and prints its margin against each (row core_sdc_margin), so a redrawn core that no longer meets them fails.

The bench `flow` (`bench/flow.sh`) times the routed netlist with its SPEF in OpenSTA at each slow and fast Liberty corner of the kit, one at a time, with a 5% derate, and prints the worst setup and hold slack, and the router's violation count from its DRC report. The planted fault flow_slow_corner leaves the slow corner out of the flow's corners, so the flow repairs at the fast corner alone, and setup_slack fails.

The logic's output delays in the transistor benches come from OpenSTA on the routed netlist and its SPEF at each corner's nearest sky130_fd_sc_hd Liberty, with the SDC's port loads (`build/logic/timing/`). The power and power-down decks use the routed netlist on the kit's standard cells, with each net's wire capacitance from the SPEF (`build/logic/sar_gates.spice`). Each cell is simulated as Magic extracts it from the kit's own layout, with its junction areas and perimeters and its internal capacitances, which the kit's SPICE netlists leave out. signoff/dormsar.toml lists every cell of the routed netlist with `parasitics = "c"`, so that signoff simulates those extractions, and `scripts/logic/kit_cells.py` has signoff extract the same cells for `build/logic/cells.spice`, which the power split and the gate-level smoke run use. It stops the build when the routed netlist and that list differ, because signoff would simulate an unlisted kit cell from its plain netlist.

## Model

dormsar/model.py is the converter's model, and bench/model.py its bench. At each corner and mismatch draw the bench simulates its own block runs through signoff's header and netlist: the bit, dummy and top-plate capacitances of both arrays from an AC run (with the samplers and the extracted core on the top plates), the comparator's offset at each decision's common mode (0.4 V down to 0 V) by the offset bench's bisection, read at the first decision and again at the second, since the first decision's latch clock comes through conv's delay and every later one through rdy's, the comparator's noise by the noise bench's method, the DAC's step left unsettled at the bit loop's 4.6 ns budget by the dacstep deck's method (an upper bound, since the measured window is longer), and from the sampler deck the switch's on resistance and leakage, its aperture (the delay from smp's fall to the held sample) and the amplitude that it holds at a full-scale crest. The model then samples at its aperture through exact first-order tracking with kT/C noise and takes ten monotonic decisions, each against the offset and noise at its own common mode and decision. It prints sndr_db for a near-Nyquist sine at the converter's own full scale less the offset (with amplitude_v and alpha), dnl_max_lsb and missing_codes from a noiseless ramp of 128 conversions a code, the untrimmed offset_lsb, and decision_shift_lsb, the first decision's offset less the later ones'. The sine bench runs the same block runs and the noiseless model at the transistor run's own sampling instants and prints rms_gap_lsb, the difference of the two records' fitted errors, and rms_code_difference_lsb, their code-by-code difference (row model_codes).

Each block deck of one draw gets its own draw of the core's mismatch, because ngspice deals a draw to the devices in the order that a deck lists them. The noise bench's window deck is therefore built from the offset deck's circuit, in its order, so that the window is measured at the offset of the same draw.

The planted fault cdac_bit7 draws bit 7 of the array with 127 units, which the model turns into missing codes.

## Open items

`signoff/pending` lists what is not met: the comparator's offset step and the model's DNL over 20 draws at ff_hot (rows offset_step_corners and dnl_draws, where the latch's kick leaves the preamplifier's pair in triode at the last decisions' common mode), the stretch SNDR at ff_hot and the stretch power, the MSB driver's gate-drain voltage at ff_hot (2.004 V against the 1.95 V rule in the scratch top-level run k_kick_sine_ffhot, with no row yet), and CI's wall time.

## Files

| Path | Contents |
|---|---|
| `circuit/` | one SPICE subcircuit a block, and `dormsar.sp`, the top level |
| `rtl/` | `sar_logic.sv` and its d_cosim wrapper `sar_cosim.sv` |
| `layout/` | the drawn core: `core.py` places the comparator (`comparator.py`) over the bit loop (`loop.py`), with devices from Magic's generators (`devices.py`) |
| `bench/` | ngspice decks and bench commands, `fixture/` for decks shared by benches, `parts/` for block decks kept as design aids without rows |
| `dormsar/` | measurement code (sine fit, code extraction, averaging, worst-corner picking) and the top-level bench fixture |
| `flow/` | the OpenROAD flow's configuration, constraints and hooks for sar_logic |
| `scripts/` | logic build scripts, the block diagram, sine and layout plot generators |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest cases (inputs in `cases/`), logic benches, planted faults |
| `doc/` | datasheet, design review, design failures, the datasheet's curves |
