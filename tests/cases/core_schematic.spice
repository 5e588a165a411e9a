* core as the circuit files describe it, blocks as subcircuits
.subckt core inp inn conv en vbp vbn cmp rdy vdd vss
Xpreamp inp inn pop pon vbp vdd vss preamp
Xlatch pop pon clkl outp outn vdd vss latch
Xready outp outn conv en vbn cmp rdy vdd vss ready
Xdelay rdy conv clkl vbn vdd vss delay
.ends core
