.subckt offset_loop outp outn nbias vdd vss

* LOW-PASS
* The differential pole sits near 6 kHz, so with the loop gain near 5 the section's high-pass
* corner stays under 50 kHz, far below the 15.7 MHz line of PRBS7 at 2 Gb/s and the 1 MHz start
* of the section's AC bench.
xrtp outp ltp vss sky130_fd_pr__res_xhigh_po w=0.35 l=10  $ short head keeps the long body's parasitic off the tap
xrtn outn ltn vss sky130_fd_pr__res_xhigh_po w=0.35 l=10
xrfp ltp lpp vss sky130_fd_pr__res_xhigh_po w=0.35 l=200  $ 1.3 Mohm in all
xrfn ltn lpn vss sky130_fd_pr__res_xhigh_po w=0.35 l=200
xcf lpp lpn sky130_fd_pr__cap_mim_m3_1 w=70 l=70  $ 10 pF across

* GAIN STAGE
* Its input offset lands unscaled on the section output, so the pair is large.
xa1 dn lpp sa vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 16 um2 a side, about 2 mV sigma for the pair
xa2 dp lpn sa vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xta sa nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one bias unit
xrap vdd dp vss sky130_fd_pr__res_xhigh_po w=0.35 l=9  $ 55 kohm
xran vdd dn vss sky130_fd_pr__res_xhigh_po w=0.35 l=9

* CORRECTION
* Two bias units steer +-72 mV at the output, about 3 sigma of a section's offset. Their mean
* share lowers the tap's common mode by about 80 mV, which the replica section copies.
xg1 outp dp sg vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xg2 outn dn sg vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtg sg nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two bias units
.ends
