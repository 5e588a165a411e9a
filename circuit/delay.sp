* dormsar bit-loop delay

.subckt delay rdy conv clkl vbn vdd vss

* PMOS are L=0.18 because a pfet_01v8 at L=0.15 leaks about 48 nA per um at
* ff_hot, which would spend most of the power-down budget on its own.

* conv_d, starved on the rise
XMcvp cs conv vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast restore when conv falls
XMcvn cs conv cm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch above the mirror
XMcvm cm vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies the W=2 L=1 bias diode, 10 uA
XCcv vss cs vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ gate capacitance, about 13 fF, for 1.5 ns at ss_hot
XMcdp convd cs vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, 2:1
XMcdn convd cs vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter, 2:1

* rdy_d, starved on the rise
XMrvp rs rdy vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast restore of Crd when rdy falls
XMrvn rs rdy rm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch above the mirror
XMrvm rm vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies the W=2 L=1 bias diode, 10 uA
XCrd vss rs vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ gate capacitance, about 30 fF, leaves the DAC 5 ns after the logic at ss_cold and ss_hot
* The inverter after rs trips just above the NMOS threshold, which rises at
* cold as the logic slows. A balanced inverter tripped lower at cold and gave
* ss_cold 0.8 ns more settling per decision than ss_hot, which needs the most.
XMrdp rdyd rs vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
XMrdn rdyd rs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong pull-down
XMrbp rdydb rdyd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, 2:1
XMrbn rdydb rdyd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter, 2:1

* clkl = conv and conv_d and not rdy_d
XMg1p clkn conv vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand3 pull-up
XMg2p clkn convd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand3 pull-up
XMg3p clkn rdydb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand3 pull-up
XMg1n clkn rdydb g1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series, three times the inverter
XMg2n g1 convd g2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series, three times the inverter
XMg3n g2 conv vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series, three times the inverter
XMckp clkl clkn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the latch clock inverter and wire
XMckn clkl clkn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the latch clock inverter and wire


.ends delay
