.subckt cgm_bias nbias ibias vdd vss

* REFERENCE
xmi ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 20 uA in two units
cw_ibias ibias vss 5f  $ wire

* REFERENCE LEVELS
* A static copy of a cell output, with the tail split 2:6 instead of 4:4, gives two levels
* at the cells' common mode that are 4 bias units times one load apart (about 145 mV at tt).
xrcs vdd tops vss sky130_fd_pr__res_high_po w=2 l=7  $ copy of the cell's common-mode resistor
xrla tops va vss sky130_fd_pr__res_high_po w=1 l=5.05  $ copy of a load
xrlb tops vb vss sky130_fd_pr__res_high_po w=1 l=5.05
xda va va sa vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ holds the sink drain at a cell's tail voltage
xdb vb vb sb vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 m=3 mult=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsa sa nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two bias units
xsb sb nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ six bias units

* REPLICA CELL
xrcr vdd topr vss sky130_fd_pr__res_high_po w=2 l=7
xrlp topr outr vss sky130_fd_pr__res_high_po w=1 l=5.1  $ a load plus 0.8 %, so the section's small-signal gain centres on one
xrln topr outrn vss sky130_fd_pr__res_high_po w=1 l=5.1
xr1 outrn va tailp vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ the cell's pair
xr2 outr vb tailn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrtp tailp nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrtn tailn nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrrs tailp tailn vss sky130_fd_pr__res_high_po w=1 l=2.6  $ the cell's degeneration, so the servo holds the DC gain
cw_outr outr vss 2f  $ wire
cw_outrn outrn vss 2f  $ wire

* ERROR AMPLIFIER
* Two input pairs compare the replica's output difference with the level difference, so the
* common mode of the two networks cancels. The tails follow nbias, which keeps the output
* stage at the load's current density at every corner and its systematic offset small.
xmta ta nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one bias unit
xmtb tb nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsa ta ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ start-up trickle, under 1 uA
xmsb tb ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa1 e1 outr ta vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 8 um2, linear over the 110 mV inputs
xa2 e2 outrn ta vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb1 e1 vb tb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb2 e2 va tb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1 e1 e1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=16 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ weak inversion keeps e1 above 0.9 V at ss_cold
xp2 e2 e1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=16 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcc e2 vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ 1.6 pF, dominant pole
cw_e1 e1 vss 3f  $ wire
cw_e2 e2 vss 3f  $ wire

* OUTPUT
* The output current is capped at about six reference units, because with the cells
* pushed into triode the loop would read a low gain and latch at the rail.
xml1 pl ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml2 pl pl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xml3 lim pl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=12 mult=12 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 120 uA cap
xmp nbias e2 lim vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=16 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ sized so the cell gain centres on one at tt
xm6 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one bias unit, 18 uA at tt
xcd nbias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ 0.8 pF against tail-node kick
cw_nbias nbias vss 20f  $ wire to the sections

* START-UP
* With every current at zero both comparator inputs sit at vdd and carry no error, so a weak
* pull-up lifts nbias until the cells conduct.
xs1 sx vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak pull-up, under 1 uA
xs2 sx nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3 vdd sx nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
