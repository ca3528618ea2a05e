.subckt phase_trim ap an bp bn cp cn dp dn ep en outp outn ph0 ph1 ph2 ph3 ph4 ph5 vctrl nbias vdd vss

* CODE INVERTERS
xi0 ph0 ph0b vdd vss trim_inverter
xi1 ph1 ph1b vdd vss trim_inverter
xi2 ph2 ph2b vdd vss trim_inverter
xi3 ph3 ph3b vdd vss trim_inverter
xi4 ph4 ph4b vdd vss trim_inverter
xi5 ph5 ph5b vdd vss trim_inverter

* SEGMENT DECODE
* One select line per segment, seg0 for taps A and B up to seg3 for taps D and E.
xs0 ph4 ph5 seg0 vdd vss trim_nor
xs1 ph4b ph5 seg1 vdd vss trim_nor
xs2 ph4 ph5b seg2 vdd vss trim_nor
xs3 ph4b ph5b seg3 vdd vss trim_nor

* TAIL BIAS FILTER
* The unit tails take nbias through an RC, because the charge that the switches kick into their
* gates at a code change otherwise moves nbias, and with it every cell on it, for nanoseconds.
xrb nbias tbias vss sky130_fd_pr__res_high_po w=0.35 l=10  $ about 11 kohm, no DC current flows
xcb tbias vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ about 1 pF, 11 ns with the resistor

* LOAD
xrcm vdd top vss sky130_fd_pr__res_high_po w=2 l=7  $ the delay cell's load, so the output sits at the cells' common mode and swing
xrlp top outp vss sky130_fd_pr__res_high_po w=1 l=5.05
xrln top outn vss sky130_fd_pr__res_high_po w=1 l=5.05
xvp vctrl outp vctrl vctrl sky130_fd_pr__pfet_01v8 w=8.9 l=0.5 ad=2.58 as=2.58 pd=18.38 ps=18.38  $ the cell's varactor, so the interpolator's own delay follows vctrl
xvn vctrl outn vctrl vctrl sky130_fd_pr__pfet_01v8 w=8.9 l=0.5 ad=2.58 as=2.58 pd=18.38 ps=18.38
cw_top top vss 2f  $ wire
cw_outp outp vss 6f  $ wire
cw_outn outn vss 6f  $ wire

* WEIGHT GROUPS
* Groups of 1, 2, 4 and 8 units and one fixed unit. A group's current goes to the segment's later
* tap when its bit is set, so code n puts n & 15 sixteenths of the current on the later tap of
* segment n >> 4. Every unit keeps its own pair on each tap and its own current density, because
* pairs shared by all units give a gm that follows the square root of the weight and steps of
* 26 ps at the segment ends. The fixed unit has its bit tied low, so it always sits on the earlier
* tap and every tap carries sixteen units of gate load.
xg0 ap an bp bn cp cn dp dn ep en outp outn ph0 ph0b seg0 seg1 seg2 seg3 tbias vss trim_group m=1
xg1 ap an bp bn cp cn dp dn ep en outp outn ph1 ph1b seg0 seg1 seg2 seg3 tbias vss trim_group m=2
xg2 ap an bp bn cp cn dp dn ep en outp outn ph2 ph2b seg0 seg1 seg2 seg3 tbias vss trim_group m=4
xg3 ap an bp bn cp cn dp dn ep en outp outn ph3 ph3b seg0 seg1 seg2 seg3 tbias vss trim_group m=8
xgf ap an bp bn cp cn dp dn ep en outp outn vss vdd seg0 seg1 seg2 seg3 tbias vss trim_group m=1
.ends

.subckt trim_group ap an bp bn cp cn dp dn ep en outp outn bit bitb seg0 seg1 seg2 seg3 nbias vss
xu g nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half a bias unit, 16.6 uA at tt
xe early bitb g vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch, under 20 mV at the unit's current
xl late bit g vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SEGMENT SWITCHES
* The earlier tap of segment k is tap k and the later tap is tap k + 1, so the inner taps share
* one pair between the two segments that meet there.
xea sa seg0 early vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as the bit switch
xeb sb seg1 early vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xec sc seg2 early vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xed sd seg3 early vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlb sb seg0 late vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlc sc seg1 late vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xld sd seg2 late vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xle se seg3 late vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TAP PAIRS
xa1 outn ap sa vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ 16 units make 8 um on each tap
xa2 outp an sa vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 ad=0.15 as=0.15 pd=1.58 ps=1.58
xb1 outn bp sb vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 ad=0.15 as=0.15 pd=1.58 ps=1.58
xb2 outp bn sb vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 ad=0.15 as=0.15 pd=1.58 ps=1.58
xc1 outn cp sc vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 ad=0.15 as=0.15 pd=1.58 ps=1.58
xc2 outp cn sc vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 ad=0.15 as=0.15 pd=1.58 ps=1.58
xd1 outn dp sd vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 ad=0.15 as=0.15 pd=1.58 ps=1.58
xd2 outp dn sd vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 ad=0.15 as=0.15 pd=1.58 ps=1.58
xe1 outn ep se vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 ad=0.15 as=0.15 pd=1.58 ps=1.58
xe2 outp en se vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends

.subckt trim_inverter in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ static, minimum size
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static, minimum size
.ends

.subckt trim_nor a b out vdd vss
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ static, minimum size
xpb out b mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xna out a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static, minimum size
xnb out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
