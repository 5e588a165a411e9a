* dormsar comparator preamplifier

.subckt preamp inp inn outp outn vbp vdd vss

* Each transistor is written as its drawn fingers (w is one finger, m the
* count), because the kit's model bins on the finger's width: eight W=2
* fingers carry about half as much again as one W=16 device at the same bias.

* tail
* The bias diode and the tail are 8 x W=2 L=1, four times the usual density.
* The tail then saturates near 0.1 V and stays saturated with both gates at
* 0.8 V at ss_cold, which the L=0.5 pair's higher threshold needs.
XMtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies the 8 x W=2 L=1 bias diode, 10 uA

* input pair
* The wells go to vdd. The body effect lifts the tail node when both inputs
* are near 0 V, which keeps the pair saturated at ff_hot.
* L=0.5 keeps the gain within 2% from 0.4 V to 0 V common mode at every
* corner. At L=0.35 it fell 6% at tt as the pair's drain-source voltage shrank,
* and that moved the latch's share of the offset between decisions.
XMinp outn inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=1.75 l=0.5 m=4 mult=4 ad=0.51 as=0.51 pd=4.08 ps=4.08 $ W=7 in all, drawn as two halves of two fingers, lvt for tail headroom at 0.8 V inputs, about 10 fF per input
XMinn outp inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=1.75 l=0.5 m=4 mult=4 ad=0.51 as=0.51 pd=4.08 ps=4.08 $ matched to XMinp

* loads
* Each load is drawn as eight series segments, interdigitated with the other
* load's, and every segment adds its two contact heads (about 600 ohm), so the
* segments are written out as drawn. 8 x (590 + 1112 x 4.19) ohm is about 41 kohm.
* The 0.35 um body puts about a third of the 0.69 um body's capacitance on the
* outputs. That pays for 15% more load, which raises the gain at ff_hot from
* 1.7 to 1.9 and still leaves 226 MHz at ss_hot as drawn.
XRp1 outp outp_r1 vss sky130_fd_pr__res_high_po w=0.35 l=4.19 $ 5 uA puts the outputs at 0.19 to 0.23 V over the corners
XRp2 outp_r1 outp_r2 vss sky130_fd_pr__res_high_po w=0.35 l=4.19
XRp3 outp_r2 outp_r3 vss sky130_fd_pr__res_high_po w=0.35 l=4.19
XRp4 outp_r3 outp_r4 vss sky130_fd_pr__res_high_po w=0.35 l=4.19
XRp5 outp_r4 outp_r5 vss sky130_fd_pr__res_high_po w=0.35 l=4.19
XRp6 outp_r5 outp_r6 vss sky130_fd_pr__res_high_po w=0.35 l=4.19
XRp7 outp_r6 outp_r7 vss sky130_fd_pr__res_high_po w=0.35 l=4.19
XRp8 outp_r7 vss vss sky130_fd_pr__res_high_po w=0.35 l=4.19
XRn1 outn outn_r1 vss sky130_fd_pr__res_high_po w=0.35 l=4.19 $ matched to XRp1
XRn2 outn_r1 outn_r2 vss sky130_fd_pr__res_high_po w=0.35 l=4.19
XRn3 outn_r2 outn_r3 vss sky130_fd_pr__res_high_po w=0.35 l=4.19
XRn4 outn_r3 outn_r4 vss sky130_fd_pr__res_high_po w=0.35 l=4.19
XRn5 outn_r4 outn_r5 vss sky130_fd_pr__res_high_po w=0.35 l=4.19
XRn6 outn_r5 outn_r6 vss sky130_fd_pr__res_high_po w=0.35 l=4.19
XRn7 outn_r6 outn_r7 vss sky130_fd_pr__res_high_po w=0.35 l=4.19
XRn8 outn_r7 vss vss sky130_fd_pr__res_high_po w=0.35 l=4.19


.ends preamp
