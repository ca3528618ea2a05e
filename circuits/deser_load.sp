.subckt deser_load ck ck250 msb wclk wclkb vdd vss

* CLOCK
* Port ck carries CKB, as at the deserialisers.
xlbp lclkb ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ the deserialisers' input inverter, so CKB sees one such load more
xlbn lclkb ck vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ half the pmos width
xlp lclk lclkb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ four flops and the word clock gate
xln lclk lclkb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ half the pmos width

* STROBE
* ck250 is sampled on CKB's rising edges in the lower half of the trim codes and on CK's in the
* upper half, where CK has moved by about half the trim's reach. Each flop then sees CK move by
* the corners and half the reach, and the bench's ck250 phase keeps ck250's edges away from both.
xs1a ck250 lclk lclkb s1a s1ab vdd vss strobe_flop
xs1b ck250 lclkb lclk s1b s1bb vdd vss strobe_flop
xmsbp msbb msb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, static code
xmsbn msbb msb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xselan s1a msbb s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum pass gate
xselap s1a msb s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xselbn s1b msb s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum pass gate
xselbp s1b msbb s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* s2 and s3 follow one and two CKB edges later, so the word registers load on the CK edge
* between them, which centres the words' change between the 250 MHz capture edges.
xs2 s1 lclk lclkb s2 s2b vdd vss strobe_flop
xs3 s2 lclk lclkb s3 s3b vdd vss strobe_flop

* LOAD ENABLE
* enb is low for one cycle in four and changes just after CKB rises.
xenp1 enb s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum
xenp2 enb s3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum
xenn1 enb s2 ennet vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice minimum for the series pair
xenn2 ennet s3b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xenn1

* WORD CLOCK
* wclk is CK while enb is low. enb changes only while lclk is high, so wclk cannot glitch.
xwcp1 wcnet enb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ series pair, each twice the inverter's pmos, for about 40 fF
xwcp2 wclk lclk wcnet vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ the switching device next to the output
xwcn1 wclk lclk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ parallel pull-down, wclk only has to fall before the next load
xwcn2 wclk enb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ as xwcn1
xwbp wclkb wclk vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ twelve word flops and the wire to three deserialisers
xwbn wclkb wclk vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ half the pmos width

* WIRES
cw_lclk lclk vss 2f $ wire
cw_wclk wclk vss 10f $ wire to the three deserialisers
cw_wclkb wclkb vss 10f $ wire to the three deserialisers
.ends

.subckt strobe_flop d clk clkb q qb vdd vss

* MASTER
* As the deserialisers' flop. Both latches are dynamic, and each holds half a cycle of CK.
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
