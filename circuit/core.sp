* dormsar comparator core

.include preamp.sp
.include latch.sp
.include ready.sp
.include delay.sp

.subckt core inp inn conv en vbp vbn cmp rdy vdd vss

* conversion gated by enable
XMe1p convb conv vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand2 pull-up
XMe2p convb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand2 pull-up
XMe1n convb conv e1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series, twice the inverter
XMe2n e1 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series, twice the inverter
XMe3p conven convb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, 2:1
XMe3n conven convb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter, 2:1

* comparator
Xpreamp inp inn pop pon vbp vdd vss preamp
Xlatch pop pon clkl outp outn vdd vss latch

* bit loop
Xready outp outn cmp rdy vbn vdd vss ready
Xdelay rdy conven clkl vbn vdd vss delay

* Wire loads come from the extracted layout (layout/core.py), not from estimates here.

.ends core
