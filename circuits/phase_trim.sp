.subckt phase_trim ap an bp bn cp cn outp outn ph0 ph1 ph2 ph3 ph4 vctrl nbias vdd vss

* CODE INVERTERS
xi0p ph0b ph0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ static, minimum size
xi0n ph0b ph0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1p ph1b ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi1n ph1b ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2p ph2b ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi2n ph2b ph2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi3p ph3b ph3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi3n ph3b ph3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi4p ph4b ph4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi4n ph4b ph4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* LOAD
xrcm vdd top vss sky130_fd_pr__res_high_po w=2 l=7  $ the delay cell's load, so the output sits at the cells' common mode and swing
xrlp top outp vss sky130_fd_pr__res_high_po w=1 l=5.05
xrln top outn vss sky130_fd_pr__res_high_po w=1 l=5.05
xvp vctrl outp vctrl vctrl sky130_fd_pr__pfet_01v8 w=9.2 l=0.5 ad=2.67 as=2.67 pd=18.98 ps=18.98  $ the cell's varactor, so the interpolator's own delay follows vctrl
xvn vctrl outn vctrl vctrl sky130_fd_pr__pfet_01v8 w=9.2 l=0.5 ad=2.67 as=2.67 pd=18.98 ps=18.98
cw_top top vss 2f  $ wire
cw_outp outp vss 6f  $ wire
cw_outn outn vss 6f  $ wire

* WEIGHT GROUPS
* Groups of 1, 2, 4 and 8 units and one fixed unit, each with its own pair on every tap it can
* reach. A group's current goes to the later tap when its bit is set, and ph4 moves the segment
* from taps A and B to taps B and C, so code n puts n sixteenths of the current on the later tap.
* Every unit keeps its own pair and current density, because pairs shared by all units give a
* gm that follows the square root of the weight and steps of 26 ps at the segment ends.
xg0 ap an bp bn cp cn outp outn ph0 ph0b ph4 ph4b nbias vss trim_group m=1
xg1 ap an bp bn cp cn outp outn ph1 ph1b ph4 ph4b nbias vss trim_group m=2
xg2 ap an bp bn cp cn outp outn ph2 ph2b ph4 ph4b nbias vss trim_group m=4
xg3 ap an bp bn cp cn outp outn ph3 ph3b ph4 ph4b nbias vss trim_group m=8
xgf ap an bp bn outp outn ph4 ph4b nbias vss trim_fixed
.ends

.subckt trim_group ap an bp bn cp cn outp outn bit bitb ph4 ph4b nbias vss
xu g nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half a bias unit, 16.6 uA at tt
xe early bitb g vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl late bit g vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xea sa ph4b early vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeb sb ph4 early vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlb sb ph4b late vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlc sc ph4 late vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa1 outn ap sa vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ 16 units make 8 um on each tap
xa2 outp an sa vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 ad=0.15 as=0.15 pd=1.58 ps=1.58
xb1 outn bp sb vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 ad=0.15 as=0.15 pd=1.58 ps=1.58
xb2 outp bn sb vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 ad=0.15 as=0.15 pd=1.58 ps=1.58
xc1 outn cp sc vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 ad=0.15 as=0.15 pd=1.58 ps=1.58
xc2 outp cn sc vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends

.subckt trim_fixed ap an bp bn outp outn ph4 ph4b nbias vss
xu early nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xea sa ph4b early vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeb sb ph4 early vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa1 outn ap sa vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 ad=0.15 as=0.15 pd=1.58 ps=1.58
xa2 outp an sa vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 ad=0.15 as=0.15 pd=1.58 ps=1.58
xb1 outn bp sb vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 ad=0.15 as=0.15 pd=1.58 ps=1.58
xb2 outp bn sb vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends
