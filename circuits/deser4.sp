.subckt deser4 d ck wclk wclkb q0 q1 q2 q3 vdd vss

* BIT CLOCK
* Port ck carries CKB, so the register shifts half way between the CK-launched changes of the
* three streams.
xbbp bitclkb ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ drives the inverse clock of four flops
xbbn bitclkb ck vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ half the pmos width
xbp bitclk bitclkb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ drives the true clock of four flops
xbn bitclk bitclkb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ half the pmos width

* SHIFT REGISTER
* sh3 holds the newest bit and sh0 the oldest.
xsh3 d bitclk bitclkb sh3 sh3b vdd vss deser_flop
xsh2 sh3 bitclk bitclkb sh2 sh2b vdd vss deser_flop
xsh1 sh2 bitclk bitclkb sh1 sh1b vdd vss deser_flop
xsh0 sh1 bitclk bitclkb sh0 sh0b vdd vss deser_flop

* WORD REGISTER
* The word clock rises on one CK edge in four, so q0 is the first bit of the word and q3 the last.
xwd0 sh0 wclk wclkb q0 q0b vdd vss deser_flop
xwd1 sh1 wclk wclkb q1 q1b vdd vss deser_flop
xwd2 sh2 wclk wclkb q2 q2b vdd vss deser_flop
xwd3 sh3 wclk wclkb q3 q3b vdd vss deser_flop

* WORD KEEPERS
* Each slave holds its bit for 3.5 ns, so it has a keeper, cut off while the slave is open. An
* unclocked keeper weak enough for the pass gate to overwrite at ss_cold is too long to be cheaper.
xk0p1 k0p q0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.72 $ minimum
xk0p2 q0b wclk k0p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.72 ps=1.42 $ off while the slave is open
xk0n2 q0b wclkb k0n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.72 ps=1.42 $ off while the slave is open
xk0n1 k0n q0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.72 $ minimum
xk1p1 k1p q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.72 $ as xk0p1
xk1p2 q1b wclk k1p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.72 ps=1.42 $ as xk0p2
xk1n2 q1b wclkb k1n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.72 ps=1.42 $ as xk0n2
xk1n1 k1n q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.72 $ as xk0n1
xk2p1 k2p q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.72 $ as xk0p1
xk2p2 q2b wclk k2p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.72 ps=1.42 $ as xk0p2
xk2n2 q2b wclkb k2n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.72 ps=1.42 $ as xk0n2
xk2n1 k2n q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.72 $ as xk0n1
xk3p1 k3p q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.72 $ as xk0p1
xk3p2 q3b wclk k3p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.72 ps=1.42 $ as xk0p2
xk3n2 q3b wclkb k3n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.72 ps=1.42 $ as xk0n2
xk3n1 k3n q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.72 $ as xk0n1

* WIRES
cw_bitclk bitclk vss 2f $ wire
cw_bitclkb bitclkb vss 2f $ wire
.ends

.subckt deser_flop d clk clkb q qb vdd vss

* MASTER
* Open while clk is low. Both latches are dynamic: on a 1 GHz clock each holds half a cycle,
* and the word register adds keepers to its slaves.
xmtn d clkb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum pass gate
xmtp d clk m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xmip mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
xmin mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* SLAVE
* Open while clk is high.
xstn mb clk qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum pass gate
xstp mb clkb qb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xsip q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter, one pass gate and its wire
xsin q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
.ends
