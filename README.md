# dormsar

dormsar is a 10-bit, 5 MS/s differential SAR ADC hard macro on SKY130 at 1.8 V, for detector readout. The rising clock edge starts a conversion, the comparator's own ready signal clocks each bit, and the end of the tenth bit returns the switches to tracking, so all the time not spent converting goes to sampling. Between bunch trains the enable pin drops the macro to microamps, and the first valid code comes from the third clock edge after enable rises.

![Block diagram](doc/block_diagram.png)

The analog blocks are hand-written SPICE on the SKY130 kit's devices, one block a file in `circuit/`: bootstrapped sampling switches, a top-plate-sampled binary cap_mim_m3_1 DAC per side with monotonic switching, a PMOS-input preamplifier with res_high_po loads, a PMOS-input StrongARM latch with an XOR ready detector and a current-starved bit-loop delay (together the core), and a bias block that mirrors the 10 uA reference. The SAR register and conversion control are synthesisable SystemVerilog in `rtl/`, simulated inside ngspice through d_cosim and Verilator.

## Results

RESULTS_INTRO

RESULTS_TABLE

The core (preamplifier, latch, ready detector and bit-loop delay) is drawn and extracted, and every bench that lists it simulates its extracted netlist: the sine rows (function_tt, function, conversion_time, sine_saturation), wake_first_code, noise, alpha, ready_lag, the four preamplifier rows, offset_step, and core_conversion_time in signoff/core.toml. The sampler, the arrays and the bias block are still schematics with junction areas, which is why signoff marks most of those rows "on the schematic" as well. signoff/core.toml judges the drawn core alone: DRC in the kit's KLayout deck and Magic's full rules, LVS, capacitance extraction, and core_conversion_time at the four corners.

![32-sample sine at tt](doc/sine_tt.png)

### Mismatch

The comparator's offset over 20 fixed-seed draws at tt, from the offset bench on the extracted core (signoff sim run w_offset20), spans -10.2 to +26.8 mV (6.2 LSB rms) at the first decision's common mode. Between the first decision (0.4 V) and the last (0 V) it moves by at most 0.10 LSB. The drawn core alone, with no mismatch, sits at +2.4 mV, mostly from the wiring of the preamplifier's outputs (see doc/failures.md).

The sine bench over five draws at tt (`signoff sim signoff/dormsar.toml sine --corner tt --samples 5`, run w_sine5 on the extracted core):

| Draw | rms code error | Fitted offset | Longest conversion |
|---|---|---|---|
| 1 | 0.332 LSB | +6.15 LSB | 103.9 ns |
| 2 | 0.331 LSB | +3.66 LSB | 102.0 ns |
| 3 | 0.325 LSB | +1.62 LSB | 100.0 ns |
| 4 | 0.360 LSB | -3.91 LSB | 105.6 ns |
| 5 | 0.334 LSB | -0.66 LSB | 110.7 ns |

## Drawn core

![Drawn core](doc/core_layout.png)

The comparator sits above the bit loop, 39.5 x 66.1 um in all (`make layout`, picture from `make doc/core_layout.png`). From the top: the preamplifier's eight-segment load resistors, interdigitated in pairs, its input pair in D A B B A D with dummies at both ends and the tail's halves at the row's ends, then the latch, mirror-symmetric about the vertical axis, with clkl entering on the axis, and at the bottom the ready detector and the delay. Nets are joined across the routing channels by met3 straps at their own devices. Each transistor that is split into fingers is written in its circuit file as its drawn finger (w) with their count (m and mult), because the kit's model bins on the finger's width, and the layout script reads the fingers from there and stops where they differ.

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

The full scale is 2 vref alpha, where alpha (ALPHA_RANGE over the corners in the results table's run) is the DAC's share of the top-plate capacitance. A 1.6 Vpp input therefore reaches past each end of the code range at its crests, which is why the sine record keeps its samples off the crests.

## Getting started

The EDA tools come with the machine: ngspice with d_cosim, Verilator, Yosys (with read_slang), OpenSTA, Icarus Verilog, KLayout, Magic, Netgen and the SKY130 kit under `PDK_ROOT`. The project also needs `signoff`, its sign-off command. Only a `SIGNOFF PASS` from it is signed off. `SIGNOFF OPEN` means that every failure is on the pending list, which is not a sign-off.

Two commands do the whole set-up on a fresh machine (Python packages from `requirements.txt`, the logic's Verilator library, synthesis and timing, and the drawn core):

```
make sine    # the whole converter on a 32-sample sine at tt: codes, figures and build/signoff/sine/spec/sine/tt/sine.png
make test    # measurement tests, logic bench, reset test and co-simulation smoke runs
```

`make sine` prints signoff's verdict on the sine bench's rows, then the codes and the plot. model_agreement stays unmeasured until the model is built, so signoff sim reports a row it could not judge, and the job says so and goes on. The job's own exit status is that of the record: it fails when the codes are missing or short.

`signoff run signoff/dormsar.toml` runs every bench at every corner and judges the specification's rows, and `signoff run signoff/core.toml` checks the drawn core. `.ci/run` installs, builds, calls `make test`, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`.

## How it works

A conversion starts on the rising clk edge: the sampling switches open, and the logic raises conv. The latch is clocked by clkl, which is conv AND a delayed conv AND NOT a delayed rdy, so each decision starts a fixed delay after the previous one has been stored and the DAC has moved. The ready detector raises rdy when one latch output falls, at least 0.6 ns after the comparator output cmp is valid. Only cmp is stored, on rdy, and each DAC line is a flop loaded from it, so the DAC moves glitch-free. Both DACs start with every bottom plate at vref and switch one side down per decision (monotonic switching), so the comparator's input common mode falls from 0.4 V towards 0 V during a conversion. The tenth rdy's falling edge loads dout and valid and ends conv, and the switches return to tracking.

With en low the logic is cleared and its clock gated, the bias lines go to their off rails and the ibias path opens. The clear is released through a synchronizer on clk, so tracking starts at the first edge after en rises (E1), the conversion started at E2 is discarded and E3's is the first valid one. A clock edge during a conversion is ignored, and the next code is marked not valid.

The logic's output delays in the transistor benches come from OpenSTA on the synthesised netlist at each corner's nearest sky130_fd_sc_hd Liberty (`build/logic/timing/`). They will come from the routed logic once the OpenROAD flow is built. The power and power-down decks use the synthesised netlist as the kit's standard cells (`build/logic/sar_gates.spice`).

## Not built yet

The following parts are not built, and their rows and faults stand in `signoff/pending` with the reason:

- The Python model (DAC mismatch, settling, kT/C, comparator noise and offset), with the rows sndr, dnl, missing_codes, offset and model_agreement. The model must take the comparator's offset at the input common mode of each decision (0.4 V, 0.2 V, 0.1 V and down to 0 V), measured in each mismatch draw by the offset bench's method, and apply it decision by decision. A single offset per draw only shifts the transfer curve and hides the DNL that the falling common mode causes around the MSB transition.
- The OpenROAD flow for the logic, with the rows setup_slack, hold_slack and route_violations.
- The planted fault that moves a figure of the model. The planted faults that exist are a ready-lag mirror drawn ten times too wide (caught by ready_lag), an overrun that no longer clears valid (caught by the logic bench) and input-pair dummies drawn shorted on inp instead of vdd, which DRC and LVS both pass (caught by alpha at ff_hot). The two circuit and layout faults rebuild the drawn core with `make layout` in signoff's copy.

## Files

| Path | Contents |
|---|---|
| `circuit/` | one SPICE subcircuit a block, and `dormsar.sp`, the top level |
| `rtl/` | `sar_logic.sv` and its d_cosim wrapper `sar_cosim.sv` |
| `layout/` | the drawn core: `core.py` places the comparator (`comparator.py`) over the bit loop (`loop.py`), with devices from Magic's generators (`devices.py`) |
| `bench/` | ngspice decks and bench commands, `fixture/` for decks shared by benches, `parts/` for block decks kept as design aids without rows |
| `dormsar/` | measurement code (sine fit, code extraction, averaging, worst-corner picking) and the top-level bench fixture |
| `scripts/` | logic build scripts, the block diagram, sine and layout plot generators |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest cases (inputs in `cases/`), logic benches, planted faults |
| `doc/` | design review, design failures |
