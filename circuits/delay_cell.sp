.subckt delay_cell inp inn outp outn vctrl nbias vdd vss

* LOAD
* A shared resistor to vdd sets the common mode near vdd - 0.33 V, so the two load
* resistors alone set the differential gain. The common mode also places the varactors'
* steep region around the 0.65 vdd preset.
xrcm vdd top vss sky130_fd_pr__res_high_po w=2 l=7  $ 1.3 kohm
xrlp top outp vss sky130_fd_pr__res_high_po w=1 l=5.05  $ 2.0 kohm, 0.29 V of full swing at 145 uA
xrln top outn vss sky130_fd_pr__res_high_po w=1 l=5.05

* PAIR
xm1 outn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ small gate, the next cell's load is mostly varactor
xm2 outp inn sn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* SPLIT TAIL
xtp sp nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four bias units a side
xtn sn nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DEGENERATION
* The resistor lowers the DC gain by about 30 % and the capacitor returns it above the zero
* near 1.5 GHz. Twelve cells multiply any change in Rs Cs, and both parts follow their own
* corners, so the section at ss has too much zero and at ff_cold too little. Change the two
* only together with the section's AC bench at every corner.
* Keep the capacitor floating between the sources. Capacitance from the tail nodes to vss gives
* common mode a gain above one per cell, and at ss_hot it rings with nbias near 350 MHz. A
* varactor here that follows vctrl tracks the load pole but lowers the tuning gain, because a
* slower load also strengthens the zero, and at ff_cold the lock falls below 0.1 vdd.
xrs sp sn vss sky130_fd_pr__res_high_po w=1 l=2.6  $ 1.2 kohm
xcs sp sn sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5  $ 85 fF

* VARACTORS
* Accumulation-mode pfet: gate on the output, drain, source and well on vctrl, so a lower vctrl
* accumulates the well and the cell gets slower. The kit's cap_var model overflows a cosh in the
* lane's Newton steps and voids the run, so a plain pfet serves as the MOS varactor.
xvp vctrl outp vctrl vctrl sky130_fd_pr__pfet_01v8 w=8.9 l=0.5 ad=2.58 as=2.58 pd=18.38 ps=18.38  $ extracted section 781 to 312 ps at tt, 665 ps slow end at ff_cold, 889 ps at ss_hot
xvn vctrl outn vctrl vctrl sky130_fd_pr__pfet_01v8 w=8.9 l=0.5 ad=2.58 as=2.58 pd=18.38 ps=18.38
.ends
