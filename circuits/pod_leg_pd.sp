.subckt pod_leg_pd pad data en cal0 cal1 cal2 cal3 cal4 cal5 vdd vss

* LEG RESISTOR
* Two high-resistance poly strips in parallel, 180 ohm at tt. That is 75 % of the leg at tt, 88 % at ss_hot and 62 % at ff_cold.
* Each strip carries under 0.5 mA/um at 1.26 V on the pad.
xrp1 pad mid vss sky130_fd_pr__res_high_po w=5.73 l=5.06
xrp2 pad mid vss sky130_fd_pr__res_high_po w=5.73 l=5.06
cw_mid mid vss 40f  $ wire

* OUTPUT SEGMENTS
* Low-threshold devices at twice the minimum length, so the segments stay near-linear up to 0.45 V across them at ff_cold.
xnb mid gb vss vss sky130_fd_pr__nfet_01v8_lvt w=7.1 l=0.3 nf=2 ad=1.54 as=1.54 pd=6.2 ps=6.2  $ always on, ff_cold lands at code 4
xn0 mid g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.3 nf=1 ad=0.362 as=0.362 pd=3.08 ps=3.08  $ LSB, 4 % step at ff_cold
xn1 mid g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.3 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xn2 mid g2 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.3 nf=2 ad=1.09 as=1.09 pd=4.62 ps=4.62
xn3 mid g3 vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 nf=4 ad=1.81 as=1.81 pd=7.7 ps=7.7
xn4 mid g4 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.3 nf=8 ad=3.26 as=3.26 pd=13.9 ps=13.9
xn5 mid g5 vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.3 nf=16 ad=6.16 as=6.16 pd=26.2 ps=26.2  $ ss_hot lands at code 57, 78 um in all

* DATA GATE
* v is high while a zero is written
xdpa1 vx data vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=4 ad=1.81 as=1.81 pd=7.7 ps=7.7
xdpa2 v enb vx vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=4 ad=1.81 as=1.81 pd=7.7 ps=7.7
xdna1 v data vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdna2 v enb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_v v vss 6f  $ wire

* SEGMENT DRIVERS
* A NAND2 and an inverter per segment give every segment the same delay from data, the base takes vdd as its code bit.
xbna1 hb v nb vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
xbna2 nb vdd vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
xbpa1 hb v vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbpa2 hb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbni gb hb vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
xbpi gb hb vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 nf=1 ad=1.04 as=1.04 pd=7.78 ps=7.78

x0na1 h0 v n0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
x0na2 n0 cal0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
x0pa1 h0 v vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
x0pa2 h0 cal0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
x0ni g0 h0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
x0pi g0 h0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

x1na1 h1 v n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
x1na2 n1 cal1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
x1pa1 h1 v vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
x1pa2 h1 cal1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
x1ni g1 h1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
x1pi g1 h1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94

x2na1 h2 v n2 vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
x2na2 n2 cal2 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
x2pa1 h2 v vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
x2pa2 h2 cal2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
x2ni g2 h2 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
x2pi g2 h2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18

x3na1 h3 v n3 vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
x3na2 n3 cal3 vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
x3pa1 h3 v vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
x3pa2 h3 cal3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
x3ni g3 h3 vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
x3pi g3 h3 vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 nf=2 ad=1.13 as=1.13 pd=4.77 ps=4.77

x4na1 h4 v n4 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=1.09 as=1.09 pd=4.62 ps=4.62
x4na2 n4 cal4 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=1.09 as=1.09 pd=4.62 ps=4.62
x4pa1 h4 v vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
x4pa2 h4 cal4 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
x4ni g4 h4 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=1.09 as=1.09 pd=4.62 ps=4.62
x4pi g4 h4 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=4 ad=1.81 as=1.81 pd=7.7 ps=7.7

x5na1 h5 v n5 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.81 as=1.81 pd=7.7 ps=7.7
x5na2 n5 cal5 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.81 as=1.81 pd=7.7 ps=7.7
x5pa1 h5 v vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.3 as=1.3 pd=5.37 ps=5.37
x5pa2 h5 cal5 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.3 as=1.3 pd=5.37 ps=5.37
x5ni g5 h5 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.81 as=1.81 pd=7.7 ps=7.7
x5pi g5 h5 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=8 ad=3.26 as=3.26 pd=13.9 ps=13.9

.ends
