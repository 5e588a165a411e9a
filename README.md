# dormsar

dormsar is a 10-bit, 5 MS/s differential SAR ADC hard macro on SKY130 at 1.8 V, for detector readout. The rising clock edge starts a conversion, the comparator's own ready signal clocks each bit, and the end of the tenth bit returns the switches to tracking, so all the time not spent converting goes to sampling. Between bunch trains the enable pin drops the macro to microamps, and the first valid code comes from the third clock edge after enable rises.

![Block diagram](doc/block_diagram.png)

The analog blocks are hand-written SPICE on the SKY130 kit's devices, one block a file in `circuit/`: bootstrapped sampling switches, a top-plate-sampled binary cap_mim_m3_1 DAC per side with monotonic switching, a PMOS-input preamplifier with res_high_po loads, a PMOS-input StrongARM latch with an XOR ready detector and a current-starved bit-loop delay (together the core), and a bias block that mirrors the 10 uA reference. The SAR register and conversion control are synthesisable SystemVerilog in `rtl/`, simulated inside ngspice through d_cosim and Verilator.

## Results

RESULTS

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

The full scale is 2 vref alpha, where alpha (about 0.997) is the DAC's share of the top-plate capacitance, so a 1.6 Vpp input just reaches the ends of the code range.

## Getting started

The EDA tools come with the machine: ngspice with d_cosim, Verilator, Yosys (with read_slang), OpenSTA, Icarus Verilog and the SKY130 kit under `PDK_ROOT`. The project also needs `signoff`, its sign-off command. Only a `SIGNOFF PASS` from it is signed off. `SIGNOFF OPEN` means that every failure is on the pending list, which is not a sign-off.

Two commands do the whole set-up on a fresh machine (Python packages from `requirements.txt`, the logic's Verilator library, synthesis and timing):

```
make sine    # the whole converter on a 32-sample sine at tt: codes, figures and build/signoff/dormsar.sim.sine/spec/sine/tt/sine.png
make test    # measurement tests, logic bench, reset test and co-simulation smoke runs
```

`signoff run signoff/dormsar.toml` runs every bench at every corner and judges the specification's rows. It takes about MINUTES minutes on 8 cores. `.ci/run` installs, builds, calls `make test`, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`.

## How it works

A conversion starts on the rising clk edge: the sampling switches open, and the logic raises conv. The latch is clocked by clkl, which is conv AND a delayed conv AND NOT a delayed rdy, so each decision starts a fixed delay after the previous one has been stored and the DAC has moved. The ready detector raises rdy when one latch output falls, at least 0.6 ns after the comparator output cmp is valid. Only cmp is stored, on rdy, and each DAC line is a flop loaded from it, so the DAC moves glitch-free. Both DACs start with every bottom plate at vref and switch one side down per decision (monotonic switching), so the comparator's input common mode falls from 0.4 V towards 0 V during a conversion. The tenth rdy's falling edge loads dout and valid and ends conv, and the switches return to tracking.

With en low the logic is cleared and its clock gated, the bias lines go to their off rails and the ibias path opens. The clear is released through a synchronizer on clk, so tracking starts at the first edge after en rises (E1), the conversion started at E2 is discarded and E3's is the first valid one. A clock edge during a conversion is ignored, and the next code is marked not valid.

The logic's output delays in the transistor benches come from OpenSTA on the synthesised netlist at each corner's nearest sky130_fd_sc_hd Liberty (`build/logic/timing/`). They will come from the routed logic once the OpenROAD flow is built. The power and power-down decks use the synthesised netlist as the kit's standard cells (`build/logic/sar_gates.spice`).

## Not built yet

The following parts are not built, and their rows and faults stand in `signoff/pending` with the reason:

- The Python model (DAC mismatch, settling, kT/C, comparator noise and offset), with the rows sndr, dnl, missing_codes, offset and model_agreement. The model must take the comparator's offset at the input common mode of each decision (0.4 V, 0.2 V, 0.1 V and down to 0 V), measured in each mismatch draw, and apply it decision by decision. A single offset per draw only shifts the transfer curve and hides the DNL that the falling common mode causes around the MSB transition.
- The drawn and extracted core. Once it exists, the sine and noise benches take its extracted netlist and fail if it is absent, and the layout labels the preamplifier outputs and clkl so that the noise bench can reach them. Until then conversion_time and noise are judged on the schematic core.
- The OpenROAD flow for the logic, with the rows setup_slack, hold_slack and route_violations.
- The planted faults in the layout and in a second circuit (one that moves a figure of the model). The planted faults that exist are a ready-lag mirror drawn ten times too wide, caught by the row ready_lag, and an overrun that no longer clears valid, caught by the logic bench.

## Files

| Path | Contents |
|---|---|
| `circuit/` | one SPICE subcircuit a block, and `dormsar.sp`, the top level |
| `rtl/` | `sar_logic.sv` and its d_cosim wrapper `sar_cosim.sv` |
| `bench/` | ngspice decks and bench commands |
| `dormsar/` | measurement code (sine fit, code extraction, averaging, worst-corner picking) and the top-level bench fixture |
| `scripts/` | logic build scripts, the block diagram and sine plot generators |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest cases, logic benches, planted faults |
| `doc/` | design review, design failures |
