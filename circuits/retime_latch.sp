.subckt retime_latch d ck q vdd vss

* CLOCK
xckbp ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ local inverse for the pass gate
xckbn ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* PASS GATE
* Transparent while ck is high. The odd sampler changes only after CK falls, so the input is
* steady for the whole open phase and the output moves once, just after CK rises.
xtgn d ck store vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice minimum for a 50 ps pass at ss
xtgp d ckb store vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xtgn

* STORAGE
xstp storeb store vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
xstn storeb store vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xfbp1 fbp storeb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.71 $ clocked keeper, minimum
xfbp2 store ck fbp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.71 ps=1.42 $ keeper off while open
xfbn2 store ckb fbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.71 ps=1.42 $ keeper off while open
xfbn1 fbn storeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.71 $ clocked keeper, minimum

* OUTPUT
xoutp q storeb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.04 ps=4.04 $ drives the deserialiser input and its wire
xoutn q storeb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ half the pmos width

* WIRES
cw_q q vss 3f $ wire to the deserialiser
.ends
