* dormsar ready detector

.subckt ready outp outn cmp rdy vbn vdd vss

* PMOS are L=0.18 because a pfet_01v8 at L=0.15 leaks about 48 nA per um at
* ff_hot, which would spend most of the power-down budget on its own.

* decision buffer
XMc1p cmpb outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, 2:1
XMc1n cmpb outp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter, 2:1
XMc2p cmp cmpb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the register and its wire
XMc2n cmp cmpb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the register and its wire

* complement of outn
XMi1p outnb outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the cmpb inverter
XMi1n outnb outn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches the cmpb inverter

* xor of the latch outputs
XMxp1 xu1 cmpb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, twice the inverter
XMxp2 x outn xu1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, twice the inverter
XMxp3 xu2 outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, twice the inverter
XMxp4 x outnb xu2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, twice the inverter
XMxn1 xd1 outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series, twice the inverter
XMxn2 x outn xd1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series, twice the inverter
XMxn3 xd2 cmpb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series, twice the inverter
XMxn4 x outnb xd2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series, twice the inverter

* starved lag
* The fall of y is limited to the 10 uA mirror current, so rdy lags cmp by
* the register's setup time whatever the corner. Its rise is fast.
XMyp y x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast restore
XMyn y x ys vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch above the mirror
XMys ys vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 12.5 uA from the W=2 L=1 bias diode, lag 0.8 to 1.05 ns over the corners

* ready driver
XMrp rdy y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the register clock and the delay
XMrn rdy y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the register clock and the delay


.ends ready
