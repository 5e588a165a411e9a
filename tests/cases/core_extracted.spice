* core as extraction gives it, flat, with the inner nets labelled
.subckt core inp inn conv en vbp vbn cmp rdy vdd vss
X0 xpreamp_tail inp pon vdd sky130_fd_pr__pfet_01v8_lvt w=1.75 l=0.5
X1 xpreamp_tail inn pop vdd sky130_fd_pr__pfet_01v8_lvt w=1.75 l=0.5
X2 xlatch_dn pop xlatch_tail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
X3 xlatch_dp pon xlatch_tail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
X4 xlatch_xp xlatch_xn xlatch_dp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
X5 xlatch_xn xlatch_xp xlatch_dn vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
X6 xlatch_clkb clkl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
C0 pop vss 1e-15
.ends
