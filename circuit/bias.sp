* dormsar bias mirror with power-down

.subckt bias ibias en vbp vbn vdd vss

* enable inverter
xeninvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives two small clamps only
xeninvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width

* input switch
* The source rides on vbn (0.8 V), so a plain nfet_01v8 is nearly off at ss_cold and starves the pin.
* We use the lvt device with L=0.5 to keep its leakage low with the pin at the supply in power-down.
xsw ibias en vbn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 23 mV of drop at 10 uA at ss_cold

* vbn reference
xdn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shared convention, 10 uA diode
xoffn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clamp, minimum width

* vbp reference
xmn vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 copy of the 10 uA
xdp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the preamp tail's fingers, so the tail copies 10 uA and saturates 40 mV lower
xoffp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clamp, minimum width

* wiring
cw_vbn vbn vss 20f $ wire load estimate
cw_vbp vbp vss 20f $ wire load estimate

.ends bias
