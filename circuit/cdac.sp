* dormsar binary-weighted DAC, one side

.subckt cdac top d0 d1 d2 d3 d4 d5 d6 d7 d8 vref vss

* Pull-ups are pfet_01v8_lvt because a pfet_01v8 with 0.8 V of gate drive is nearly off at ss_cold.
* They scale with each bit's cap (360 um of width per 256 units), so every bit settles alike.
* The MSB step charges both halves of the array in series (4.4 pF at tt) through the pull-ups of the
* lower bits and the MSB pull-down, about 70 ohm each at ss_cold, which gives a 0.65 ns time constant.
* A pull-down stronger than its pull-up deepens the top-plate undershoot, so they are matched.

* bit 8
xp8 b8 d8 vref vref sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 m=36 mult=36 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 360 um, MSB share of the pull-up
xn8 b8 d8 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 um, matched to the pull-up current
xc8 top b8 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=256 mult=256 $ 256 units

* bit 7
xp7 b7 d7 vref vref sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 m=18 mult=18 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half of bit 8
xn7 b7 d7 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half of bit 8
xc7 top b7 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=128 mult=128 $ 128 units

* bit 6
xp6 b6 d6 vref vref sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 m=9 mult=9 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ quarter of bit 8
xn6 b6 d6 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ quarter of bit 8
xc6 top b6 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=64 mult=64 $ 64 units

* bit 5
xp5 b5 d5 vref vref sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 m=5 mult=5 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 45 um, scaled
xn5 b5 d5 vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.363 as=0.363 pd=3.08 ps=3.08 $ scaled
xc5 top b5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=32 mult=32 $ 32 units

* bit 4
xp4 b4 d4 vref vref sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.35 m=3 mult=3 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 22.5 um, scaled
xn4 b4 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84 $ scaled
xc4 top b4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=16 mult=16 $ 16 units

* bit 3
xp3 b3 d3 vref vref sky130_fd_pr__pfet_01v8_lvt w=5.6 l=0.35 m=2 mult=2 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ 11.2 um, scaled
xn3 b3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, faster than scaled
xc3 top b3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=8 mult=8 $ 8 units

* bit 2
xp2 b2 d2 vref vref sky130_fd_pr__pfet_01v8_lvt w=5.6 l=0.35 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ scaled
xn2 b2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width
xc2 top b2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=4 mult=4 $ 4 units

* bit 1
xp1 b1 d1 vref vref sky130_fd_pr__pfet_01v8_lvt w=2.8 l=0.35 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ scaled
xn1 b1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width
xc1 top b1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=2 mult=2 $ 2 units

* bit 0
xp0 b0 d0 vref vref sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ scaled
xn0 b0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width
xc0 top b0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1 mult=1 $ 1 unit

* dummy unit
xcd top vref sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1 mult=1 $ completes 512 units, never switched

* vref decoupling
* We keep this small on purpose. A local cap of 10 to 100 pF stores the MSB charge deficit and
* hands it back through the 10 ohm feed with a 0.1 to 1 ns time constant, which raised the vref
* error at the next decision in the step deck, so it only catches the fast driver edges.
xdec vss vref vss vss sky130_fd_pr__pfet_01v8 w=10 l=5 m=6 mult=6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2.4 pF in accumulation, gate at vref over a grounded well

* wiring
cw_top top vss 20f $ wire load estimate
cw_vref vref vss 50f $ wire load estimate

.ends cdac
