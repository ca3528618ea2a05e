.subckt pod_leg_pu pad data en odt cal0 cal1 cal2 cal3 cal4 cal5 vdd vss

* LEG RESISTOR
* Two high-resistance poly strips in parallel, 168 ohm at tt. That is 70 % of the leg at tt and 58 % at ff_cold,
* where the pfet segments stay linear enough (4 % over 0.72 to 1.26 V).
xrp1 pad mid vss sky130_fd_pr__res_high_po w=5.73 l=4.6
xrp2 pad mid vss sky130_fd_pr__res_high_po w=5.73 l=4.6
cw_mid mid vss 30f  $ wire

* OUTPUT SEGMENTS
xpb mid gb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=8 ad=3.5 as=4.1 pd=27 ps=31  $ always on, ff_cold lands at code 8
xp0 mid g0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 nf=1 ad=0.46 as=0.46 pd=3.8 ps=3.8  $ LSB
xp1 mid g1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 nf=2 ad=0.46 as=0.93 pd=3.8 ps=7.6
xp2 mid g2 vdd vdd sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 nf=2 ad=0.93 as=1.86 pd=7 ps=14
xp3 mid g3 vdd vdd sky130_fd_pr__pfet_01v8 w=12.8 l=0.15 nf=4 ad=1.86 as=2.78 pd=14 ps=21
xp4 mid g4 vdd vdd sky130_fd_pr__pfet_01v8 w=25.6 l=0.15 nf=8 ad=3.7 as=4.6 pd=28.6 ps=33.5
xp5 mid g5 vdd vdd sky130_fd_pr__pfet_01v8 w=51.2 l=0.15 nf=16 ad=7.4 as=8.4 pd=57 ps=65  $ ss_hot lands at code 51, 106 um in all

* DATA GATE
* w is high while a one is written or the termination is on
xunp1 u data vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xunp2 u en vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xunn1 u data un vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xunn2 un en vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwnp1 w u vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=2.17 as=2.17 pd=8.95 ps=8.95
xwnp2 w odtb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=2.17 as=2.17 pd=8.95 ps=8.95
xwnn1 w u wn vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=2.17 as=2.17 pd=8.95 ps=8.95
xwnn2 wn odtb vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=2.17 as=2.17 pd=8.95 ps=8.95
xodp odtb odt vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xodn odtb odt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
cw_w w vss 10f  $ wire

* SEGMENT DRIVERS
* One NAND2 per segment drives the pfet gate low, the base takes vdd as its code bit.
xbn1 gb w nb vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=6.87 ps=6.87
xbn2 nb vdd vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=6.87 ps=6.87
xbp1 gb w vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.3 as=1.3 pd=5.37 ps=5.37
xbp2 gb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.3 as=1.3 pd=5.37 ps=5.37

x0n1 g0 w n0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
x0n2 n0 cal0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
x0p1 g0 w vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
x0p2 g0 cal0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

x1n1 g1 w n1 vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
x1n2 n1 cal1 vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
x1p1 g1 w vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
x1p2 g1 cal1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

x2n1 g2 w n2 vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
x2n2 n2 cal2 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
x2p1 g2 w vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
x2p2 g2 cal2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78

x3n1 g3 w n3 vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 nf=1 ad=1.22 as=1.22 pd=8.98 ps=8.98
x3n2 n3 cal3 vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 nf=1 ad=1.22 as=1.22 pd=8.98 ps=8.98
x3p1 g3 w vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
x3p2 g3 cal3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98

x4n1 g4 w n4 vss sky130_fd_pr__nfet_01v8 w=8.6 l=0.15 nf=2 ad=1.87 as=1.87 pd=7.32 ps=7.32
x4n2 n4 cal4 vss vss sky130_fd_pr__nfet_01v8 w=8.6 l=0.15 nf=2 ad=1.87 as=1.87 pd=7.32 ps=7.32
x4p1 g4 w vdd vdd sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 nf=2 ad=1.39 as=1.39 pd=5.67 ps=5.67
x4p2 g4 cal4 vdd vdd sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 nf=2 ad=1.39 as=1.39 pd=5.67 ps=5.67

x5n1 g5 w n5 vss sky130_fd_pr__nfet_01v8 w=17 l=0.15 nf=4 ad=3.08 as=3.08 pd=12.1 ps=12.1
x5n2 n5 cal5 vss vss sky130_fd_pr__nfet_01v8 w=17 l=0.15 nf=4 ad=3.08 as=3.08 pd=12.1 ps=12.1
x5p1 g5 w vdd vdd sky130_fd_pr__pfet_01v8 w=12.8 l=0.15 nf=4 ad=2.32 as=2.32 pd=9.45 ps=9.45
x5p2 g5 cal5 vdd vdd sky130_fd_pr__pfet_01v8 w=12.8 l=0.15 nf=4 ad=2.32 as=2.32 pd=9.45 ps=9.45

.ends
