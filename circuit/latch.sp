* dormsar StrongARM latch, PMOS input, reset low

.subckt latch inp inn clkl outp outn vdd vss

* PMOS that see the full supply when off are L=0.18, because a pfet_01v8 at
* L=0.15 leaks about 48 nA per um at ff_hot. The cross-coupled PMOS sit behind
* the tail, so they stay at L=0.15.

* Devices drawn in halves are written as their fingers (w is one finger, m the
* count), because the kit's model bins on the finger's width.

* clock inverter
XMckp clkb clkl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the tail on within about 50 ps
XMckn clkb clkl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives four reset gates

* tail switch
XMtail tail clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pair, so the tail drop keeps the pair saturated while it integrates

* input pair
* A higher inp starves its own drain, so the xp side wins.
* L=0.3 keeps the cross-coupled PMOS's noise off xp and xn, because the pair's
* higher output resistance degenerates them while the latch integrates. The
* latch's part of the noise at ff_hot falls from 0.37 to 0.15 LSB.
XMinp dn inp tail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ integrates 1.2 ns longer at ss_cold than at L=0.15
XMinn dp inn tail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XMinp

* regeneration
XMcpp xp xn dp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 m=2 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wide, so dp stays low enough for the pair to stay saturated
XMcpn xn xp dn vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 m=2 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to XMcpp
XMcnp xp xn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the regeneration gm with XMcpp
XMcnn xn xp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XMcnp

* reset to ground
XMrxp xp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clears an output in under 100 ps
XMrxn xn clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to XMrxp
XMrdp dp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clears the inner node so no old decision is remembered
XMrdn dn clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to XMrdp

* output buffers
* The first inverters must trip well above the balanced level of xp and xn
* (0.79 V at ss_cold, 0.91 V at ff_hot), so a latch near metastability reads 0
* on both sides. A pfet_01v8 pull-up can't do it, because an inverter never
* trips much above vdd - |Vtp|, so the pull-ups are lvt. The trip is then
* 1.05 V at ss_cold and 1.47 V at ff_hot.
XMbpp xpb xp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt raises the trip point
XMbpn xpb xp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and narrow to raise the trip point
XMbnp xnb xn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XMbpp
XMbnn xnb xn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to XMbpn
XMopp outp xpb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the ready detector
XMopn outp xpb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced inverter
XMonp outn xnb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XMopp
XMonn outn xnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XMopn


.ends latch
