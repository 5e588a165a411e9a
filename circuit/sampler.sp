* dormsar bootstrapped sampling switch

* The core loop follows the bootstrapped switch in "Software-Configurable Analog-To-Digital
* Converters for Configurable Pulse Detection", section 4.8. We add a delayed second step: when smp
* rises the gate first gets the precharged capacitor alone (about vdd), and only after the boost
* delay is the input put under the capacitor. The top plate has then caught up with the input, which
* keeps gate-drain of the switch below 1.95 V when the previous code left it far away.

.subckt sampler in out smp vdd vss

* clock phases
xsmpbp smpb smp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on smp
xsmpbn smpb smp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on smp
xsmpip smpi smpb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the delay and one clamp
xsmpin smpi smpb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives the delay and one clamp
xsmpdp smpd smpi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the discharge gate
xsmpdn smpd smpi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the discharge gate

* boost delay, slow rise and fast fall
* The charging device has its gate tied low rather than clocked, and short L, because the channel
* charge of a clocked long device pulled this node 0.28 V below ground at every turn-on.
xdlyr slow vss smpi vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 8 ns at ff_hot, 22 ns at ss_cold with the cap below
xdlyn slow smpb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset, long enough to soften the kick on slowb
xdlyc slow vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 m=1 mult=1 $ 130 fF, sets the delay
xslowbp slowb slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
xslowbn slowb slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter

* boost = NOR(smpb, slowb), and its complement for the bottom-plate clamp
* boost falls straight from smpb, so the input leaves the capacitor before the clamp and the gate
* discharge act, one gate later, and no current is pulled from the input at the sampling edge.
xbp1 bmid smpb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ slow rise is harmless
xbp2 boost slowb bmid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ slow rise is harmless
xbn1 boost smpb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fast fall at turn-off
xbn2 boost slowb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xbn1
xcbonp cbon boost vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small, to limit the kick on cbon
xcbonn cbon boost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small, to limit the kick on cbon

* boost capacitor and its precharge
xcb vb vc sky130_fd_pr__cap_mim_m3_1 w=12 l=12 m=1 mult=1 $ 300 fF, about eight times the gate node (step-one gate at 0.89 vdd)
xct vb g vdd vb sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ recharges vb within the 100 ns conversion
xcbn vc cbon vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ holds vc near 0 V while the gate charges in step one

* gate drive from the boost capacitor
xpg g h vb vb sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ charges the gate node in under 1 ns
xh h g vb vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeps xpg off, minimum width
xhn h smpi vc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ starts xpg, minimum width
xhb h g vc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ bootstrapped copy of xhn, full drive at 0.8 V input

* input onto the capacitor bottom, second step
xen mid boost in vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lifts vc to the input in about 1 ns
xvin vc g mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xen

* cascoded gate discharge
xcas g vdd k vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeps xdis below vdd, sized as xdis
xdis k smpd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sub-ns turn-off of the gate node

* switch
xsw out g in vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ about 100 ohm at tt, 10 fF on out when off

* wiring
cw_smpb smpb vss 5f $ wire load estimate
cw_smpi smpi vss 5f $ wire load estimate
cw_smpd smpd vss 5f $ wire load estimate
cw_slowb slowb vss 5f $ wire load estimate
cw_boost boost vss 5f $ wire load estimate
cw_cbon cbon vss 5f $ wire load estimate
cw_g g vss 5f $ wire load estimate
cw_vb vb vss 5f $ wire load estimate
cw_out out vss 3f $ wire load estimate

.ends sampler
