# dormsar

dormsar is a 10-bit, 5 MS/s differential SAR ADC hard macro on SKY130 at 1.8 V, for detector readout. The rising clock edge starts a conversion, the comparator's own ready signal clocks each bit, and the end of the tenth bit returns the switches to tracking, so all the time not spent converting goes to sampling. Between bunch trains the enable pin drops the macro to microamps, and the first valid code comes from the third clock edge after enable rises.

![Block diagram](doc/block_diagram.png)

The analog blocks are hand-written SPICE on the SKY130 kit's devices, one block a file in `circuit/`: bootstrapped sampling switches, a top-plate-sampled binary cap_mim_m3_1 DAC per side with monotonic switching, a PMOS-input preamplifier with res_high_po loads, a PMOS-input StrongARM latch with an XOR ready detector and a current-starved bit-loop delay (together the core), and a bias block that mirrors the 10 uA reference. The SAR register and conversion control are synthesisable SystemVerilog in `rtl/`, simulated inside ngspice through d_cosim and Verilator.

## Results

The table is signoff's spec/table.md from `.ci/run` on a clean clone of commit e921edc with an empty HOME (2026-12-25, 1487 s wall time on 8 cores), which ended in SIGNOFF PASS for signoff/core.toml and for signoff/dormsar.toml. The last row is signoff/core.toml's. "On the schematic" means that the run also had the sampler, the arrays or the bias block as schematics. Rows marked stretch are goals and gate nothing: the stretch SNDR and the stretch power are missed, and both stand in `signoff/pending` with their attempts in doc/failures.md. The power and power-down decks run with a 0.2 ns step cap, which reads the power at tt about 2 % higher than a 0.1 ns cap: 280.63 uW in this run against 275.29 uW with a 0.1 ns cap in the run of commit 5a6b981, whose logic and circuits were the same. The datasheet is doc/datasheet.md.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 32-sample sine, rms code error after a sine fit, transistors, typical | at most 0.6 | 0.31 | LSB | tt | 0.31 | 0.31 | met on the schematic |
| 32-sample sine, rms code error after a sine fit, transistors, every corner | at most 0.6 | 0.3704 | LSB | ss_hot | 0.31 | 0.3704 | met on the schematic |
| longest conversion in the 32-sample sine record, transistors with the extracted core | at most 140 | 129.84 | ns | ss_cold | 94.702 | 129.84 | met on the schematic |
| model rms code error against the transistors' on the same 32-sample sine | at most 0.3 | 0.0368 | LSB | tt | 0.0065 | 0.0368 | met on the schematic |
| code of the third sampling edge after enable rises against its settled value, DC input, transistors | at most 2 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| supply and reference pins with enable low and the clock running, transistors | at most 5 | 1.2076 | uA | ff_hot | 1.2076 | 1.2076 | met on the schematic |
| input-referred noise, estimate from .noise of the extracted preamplifier and latch plus kT/C | at most 0.45 | 0.28347 | LSB | ss_hot | 0.28347 | 0.28347 | met on the schematic |
| near-Nyquist sine at the converter's own full scale, model, worst corner | at least 56 | 56.378 | dB | ff_hot | 56.378 | 60.112 | met on the schematic |
| near-Nyquist sine at the converter's own full scale, model, worst corner (stretch) | at least 58.5 | 56.378 | dB | ff_hot | 56.378 | 60.112 | missed on the schematic (stretch) |
| largest DNL magnitude, model, worst of 20 fixed-seed mismatch draws | at most 0.8 | 0.11076 | LSB | tt sample 1 | 0.046319 | 0.11076 | met on the schematic |
| missing codes, model, worst of 20 fixed-seed mismatch draws | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| untrimmed input-referred offset, reported and not bounded | no limit | -3.944 | LSB | tt sample 1 | -6.504 | 17.144 | measured on the schematic (stretch) |
| all supply, reference and bias pins at 5 MS/s, logic included, transistors | at most 400 | 280.63 | uW | tt | 280.63 | 280.63 | met on the schematic |
| all supply, reference and bias pins at 5 MS/s (stretch) | at most 250 | 280.63 | uW | tt | 280.63 | 280.63 | missed on the schematic (stretch) |
| self-checking logic bench failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| codes converted and checked by the logic bench | at least 1024 | 1024 |  | tt | 1024 | 1024 | met |
| output bits unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack of the routed logic, slow and fast corners | at least 0 | 0.018 | ns | tt | 0.018 | 0.018 | met |
| worst hold slack of the routed logic, slow and fast corners | at least 0 | 0.1565 | ns | tt | 0.1565 | 0.1565 | met |
| router violations of the routed logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| codes of 0 or 1023 where the driven input lies more than 3 LSB inside the nominal range, sine record | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| DAC attenuation by the top-plate parasitic, sampler, arrays and core on the top plates | at least 0.997 | 0.99705 |  | ff_hot | 0.99705 | 0.99781 | met on the schematic |
| largest gate-source, gate-drain or drain-source voltage of any sampler device, full-scale run | at most 1.95 | 1.9298 | V | ff_hot | 1.7469 | 1.9298 | met on the schematic |
| rdy behind cmp, the smaller of both decisions | at least 0.6 | 1.3172 | ns | ss_cold | 1.3172 | 1.3172 | met |
| latch evaluations in one conversion, with conv dropped after the tenth rdy | at least 10, at most 10 | 10 |  | tt | 10 | 10 | met |
| rdy pulses beyond one for each latch evaluation, residue of 0.1 LSB | at most 0 | 0 |  | tt | 0 | 0 | met |
| vbn and vbp within 1% of their final values after en rises | at most 150 | 39.166 | ns | ss_cold | 33.802 | 39.166 | met on the schematic |
| MSB step of one side, settling time constant of the top plate through the pull-ups | at most 0.7 | 0.6477 | ns | ss_cold | 0.6477 | 0.6477 | met on the schematic |
| top-plate error at the next decision after the MSB step, without redundancy | at most 0.5 | 0.29182 | LSB | ss_cold | 0.29182 | 0.29182 | met on the schematic |
| input capacitance of one side of the pair, which sets alpha with the arrays | at most 15 | 13.817 | fF | ss_hot | 12.185 | 13.817 | met |
| preamplifier -3 dB bandwidth with the latch as its load | at least 200 | 217.57 | MHz | ss_hot | 217.57 | 293.86 | met |
| tail source's drain-source voltage above its saturation voltage, both gates at 0.8 V | at least 0 | 0.086327 | V | ss_cold | 0.086327 | 0.57431 | met |
| input pair's drain-source voltage above its saturation voltage, inputs at 0 V | at least 0 | 0.19478 | V | ff_hot | 0.19478 | 0.54919 | met |
| comparator offset at each decision's common mode against the first decision's, largest difference | at most 0.5 | 0.104 | LSB | tt sample 7 | 0.008 | 0.104 | met |
| ten decisions of the drawn, extracted core's bit loop, conv rising to the tenth rdy | at most 140 | 127.86 | ns | ss_cold | 93.305 | 127.86 | met |

The core (preamplifier, latch, ready detector and bit-loop delay) is drawn and extracted, and every bench that lists it or instantiates the top level simulates its extracted netlist: the sine rows (function_tt, function, conversion_time, sine_saturation), wake_first_code, the power and power-down rows, noise, alpha, ready_lag, the two bit-loop rows, the four preamplifier rows, offset_step, and core_conversion_time in signoff/core.toml. The sampler, the arrays and the bias block are still schematics with junction areas, which is why signoff marks most of those rows "on the schematic" as well. signoff/core.toml judges the drawn core alone: DRC in the kit's KLayout deck and Magic's full rules, LVS, capacitance extraction, and core_conversion_time at the four corners.

![32-sample sine at tt](doc/sine_tt.png)

The sine record above is from the CI run of commit 8e338b1, before the logic was routed.

### Mismatch

The comparator's offset over 20 fixed-seed draws at tt, from the offset bench on the extracted core (signoff sim run w_offset20 on commit 8e338b1), spans -10.2 to +26.8 mV (6.2 LSB rms) at the first decision's common mode. Between the first decision (0.4 V) and the last (0 V) it moves by at most 0.10 LSB. The drawn core alone, with no mismatch, sits at +2.4 mV (offset bench, run w_offset_nom), mostly from the wiring of the preamplifier's outputs (see doc/failures.md).

The sine bench over five draws at tt (`signoff sim signoff/dormsar.toml sine --corner tt --samples 5`, run w_sine5 on the extracted core of commit 8e338b1):

| Draw | rms code error | Fitted offset | Longest conversion |
|---|---|---|---|
| 1 | 0.282 LSB | +6.18 LSB | 103.9 ns |
| 2 | 0.298 LSB | +3.59 LSB | 101.7 ns |
| 3 | 0.345 LSB | +1.68 LSB | 100.3 ns |
| 4 | 0.297 LSB | -3.85 LSB | 105.6 ns |
| 5 | 0.314 LSB | -0.59 LSB | 111.0 ns |

## Drawn core

![Drawn core](doc/core_layout.png)

The comparator sits above the bit loop, 39.5 x 66.1 um in all (2612 um² of drawn shapes in signoff's figures of the CI run above; `make layout`, picture from `make doc/core_layout.png`). From the top: the preamplifier's eight-segment load resistors, interdigitated in pairs, its input pair in D A B B A D with dummies at both ends and the tail's halves at the row's ends, then the latch, mirror-symmetric about the vertical axis, with clkl entering on the axis, and at the bottom the ready detector and the delay. Nets are joined across the routing channels by met3 straps at their own devices. Each transistor that is split into fingers is written in its circuit file as its drawn finger (w) with their count (m and mult), because the kit's model bins on the finger's width, and the layout script reads the fingers from there and stops where they differ.

## Ports

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | in | analog input, 1.6 Vpp differential at 0.4 V common mode, driven through 100 ohm per side |
| vref | in | 0.8 V reference that supplies the DAC drivers, driven through 10 ohm |
| ibias | in | 10 uA into the macro. With en high it is sunk by an NMOS diode at about 0.8 V. With en low the path is opened, so the pin draws no current and rises to the feeding source's supply, which must therefore be a current source on vdda (a PMOS mirror) and not one that can force a higher voltage |
| clk | in | 5 MHz sampling clock, the rising edge samples |
| en | in | high to convert, low for power-down and to clear the logic. It is sampled by clk with a setup time of 2 ns |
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

`signoff run signoff/dormsar.toml` runs every bench at every corner and judges the specification's rows, and `signoff run signoff/core.toml` checks the drawn core. `.ci/run` installs, builds, calls `make test`, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`.

## How it works

A conversion starts on the rising clk edge: the sampling switches open, and the logic raises conv. The latch is clocked by clkl, which is conv AND a delayed conv AND NOT a delayed rdy, so each decision starts a fixed delay after the previous one has been stored and the DAC has moved. The ready detector raises rdy when one latch output falls, at least 0.6 ns after the comparator output cmp is valid. Only cmp is stored, on rdy, and each DAC line is a flop loaded from it, so the DAC moves glitch-free. Both DACs start with every bottom plate at vref and switch one side down per decision (monotonic switching), so the comparator's input common mode falls from 0.4 V towards 0 V during a conversion. The tenth rdy's falling edge loads dout and valid and ends conv, and the switches return to tracking.

With en low the logic is cleared and its clock gated, the bias lines go to their off rails and the ibias path opens. The clear is released through a synchronizer on clk, so tracking starts at the first edge after en rises (E1), the conversion started at E2 is discarded and E3's is the first valid one. A clock edge during a conversion is ignored, and the next code is marked not valid.

## Routed logic

`flow/` holds the configuration, constraints and hooks for the stock OpenROAD flow scripts (under `FLOW_HOME`), which synthesise sar_logic from `rtl/` onto sky130_fd_sc_hd, place it, build clock trees for clk and rdy, route it, and repair it at the slow (ss_n40C_1v60) and fast (ff_100C_1v95) Liberty corners together (`make flow`, work folder `build/flow`). `flow/constraint.sdc` declares clk (200 ns), rdy (8.8 ns, the fastest bit cycle) with its falling edge as the load edge of dout and valid, cmp's input delay against rdy with the 0.6 ns lead that the ready detector guarantees, and the DAC lines' output budget after rdy. The core's figures that it uses come from the bitloop deck on the extracted core, which reads them back from the SDC and prints its margin against each (row core_sdc_margin), so a redrawn core that no longer meets them fails.

The bench `flow` (`bench/flow.sh`) times the routed netlist with its SPEF in OpenSTA at each slow and fast Liberty corner of the kit, one at a time, with a 5% derate, and prints the worst setup and hold slack, and the router's violation count from its DRC report. The planted fault flow_slow_corner leaves the slow corner out of the flow's corners, so the flow repairs at the fast corner alone, and setup_slack fails.

The logic's output delays in the transistor benches come from OpenSTA on the routed netlist and its SPEF at each corner's nearest sky130_fd_sc_hd Liberty, with the SDC's port loads (`build/logic/timing/`). The power and power-down decks use the routed netlist as the kit's standard cells, with each net's wire capacitance from the SPEF (`build/logic/sar_gates.spice`).

## Model

dormsar/model.py is the converter's model, and bench/model.py its bench. At each corner and mismatch draw the bench simulates its own block runs through signoff's header and netlist: the bit, dummy and top-plate capacitances of both arrays from an AC run (with the samplers and the extracted core on the top plates), the comparator's offset at each decision's common mode (0.4 V down to 0 V) by the offset bench's bisection, read at the first decision and again at the second, since the first decision's latch clock comes through conv's delay and every later one through rdy's, the comparator's noise by the noise bench's method, the DAC's step left unsettled at the bit loop's 4.6 ns budget by the dacstep deck's method (an upper bound, since the measured window is longer), and from the sampler deck the switch's on resistance and leakage, its aperture (the delay from smp's fall to the held sample) and the amplitude that it holds at a full-scale crest. The model then samples at its aperture through exact first-order tracking with kT/C noise and takes ten monotonic decisions, each against the offset and noise at its own common mode and decision. It prints sndr_db for a near-Nyquist sine at the converter's own full scale less the offset (with amplitude_v and alpha), dnl_max_lsb and missing_codes from a noiseless ramp of 128 conversions a code, the untrimmed offset_lsb, and decision_shift_lsb, the first decision's offset less the later ones'. The sine bench runs the same block runs and the noiseless model at the transistor run's own sampling instants and prints rms_gap_lsb, the difference of the two records' fitted errors, and rms_code_difference_lsb, their code-by-code difference (row model_codes).

Each block deck of one draw gets its own draw of the core's mismatch, because ngspice deals a draw to the devices in the order that a deck lists them. The noise bench's window deck is therefore built from the offset deck's circuit, in its order, so that the window is measured at the offset of the same draw.

The planted fault cdac_bit7 draws bit 7 of the array with 127 units, which the model turns into missing codes.

## Open items

`signoff/pending` lists what is not met: the stretch SNDR and the stretch power, the MSB driver's gate-drain voltage at ff_hot (2.004 V against the 1.95 V rule in the scratch top-level run k_kick_sine_ffhot, with no row yet).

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
