* dormsar comparator preamplifier

.subckt preamp inp inn outp outn vbp vdd vss

* tail
* The bias diode and the tail are W=16 L=1, four times the usual density.
* The tail then saturates near 0.1 V and stays saturated with both gates at
* 0.8 V at ss_cold, which the L=0.5 pair's higher threshold needs.
XMtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ copies the W=16 L=1 bias diode, 10 uA

* input pair
* The wells go to vdd. The body effect lifts the tail node when both inputs
* are near 0 V, which keeps the pair saturated at ff_hot.
* L=0.5 keeps the gain within 2% from 0.4 V to 0 V common mode at every
* corner. At L=0.35 it fell 6% at tt as the pair's drain-source voltage shrank,
* and that moved the latch's share of the offset between decisions.
XMinp outn inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ lvt for tail headroom at 0.8 V inputs, about 10 fF per input
XMinn outp inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ matched to XMinp

* loads
XRp outp vss vss sky130_fd_pr__res_high_po w=0.69 l=102 $ about 50 kohm, 5 uA puts the outputs near 0.24 V, gain about 2.9
XRn outn vss vss sky130_fd_pr__res_high_po w=0.69 l=102 $ matched to XRp

* wire loads
Cw_outp outp vss 3f $ wire load estimate
Cw_outn outn vss 3f $ wire load estimate
Cw_tail tail vss 2f $ wire load estimate

.ends preamp
