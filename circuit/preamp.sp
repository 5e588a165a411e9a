* dormsar comparator preamplifier

.subckt preamp inp inn outp outn vbp vdd vss

* tail
XMtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2.5x the W=4 L=1 bias diode, 25 uA

* input pair
* The wells go to vdd. The body effect lifts the tail node when both inputs
* are near 0 V, which keeps the pair saturated at ff_hot.
XMinp outn inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt for tail headroom at 0.8 V inputs; about 10 fF per input
XMinn outp inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to XMinp

* loads
XRp outp vss vss sky130_fd_pr__res_high_po w=0.69 l=41 $ about 20 kohm, 12.5 uA puts the outputs near 0.25 V
XRn outn vss vss sky130_fd_pr__res_high_po w=0.69 l=41 $ matched to XRp

* wire loads
Cw_outp outp vss 3f $ wire load estimate
Cw_outn outn vss 3f $ wire load estimate
Cw_tail tail vss 2f $ wire load estimate

.ends preamp
