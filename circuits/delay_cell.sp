.subckt delay_cell inp inn outp outn vctrl nbias vdd vss

* LOAD
* A shared resistor to vdd sets the common mode near vdd - 0.33 V, so the two load
* resistors alone set the differential gain. The common mode also places the varactors'
* steep region around the 0.65 vdd preset.
xrcm vdd top vss sky130_fd_pr__res_high_po w=2 l=4.09  $ 0.83 kohm, holds the common mode with five units a side
xrlp top outp vss sky130_fd_pr__res_high_po w=1 l=5.05  $ 2.0 kohm, 0.36 V of full swing at 181 uA
xrln top outn vss sky130_fd_pr__res_high_po w=1 l=5.05
cw_top top vss 2f  $ wire

* PAIR
xm1 outn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=0.15 ad=1.09 as=1.09 pd=8.08 ps=8.08  $ width follows the tail current, the next cell's load is still mostly varactor
xm2 outp inn sn vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=0.15 ad=1.09 as=1.09 pd=8.08 ps=8.08

* SPLIT TAIL
* A cell takes its input linearly up to about the tail current times Rs, and twelve cells add
* their compression. With four units a side and 1.2 kohm a section lost a quarter of the
* long-run swing from the preamp, so the tail has five units and Rs is raised to hold the gain.
xtp sp nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ five bias units a side
xtn sn nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_sp sp vss 1f  $ wire
cw_sn sn vss 1f  $ wire

* DEGENERATION
* The resistor lowers the DC gain and the capacitor returns it above the zero
* near 1.5 GHz. Twelve cells multiply any change in Rs Cs, and both parts follow their own
* corners, so the section at ss has too much zero and at ff_cold too little. Change the two
* only together with the section's AC bench at every corner.
* Keep the capacitor floating between the sources. Capacitance from the tail nodes to vss gives
* common mode a gain above one per cell, and at ss_hot it rings with nbias near 350 MHz. A
* varactor here that follows vctrl tracks the load pole but lowers the tuning gain, because a
* slower load also strengthens the zero, and at ff_cold the lock falls below 0.1 vdd.
xrs sp sn vss sky130_fd_pr__res_high_po w=1 l=3.83  $ 1.6 kohm, copied in the bias servo's replica
xcs sp sn sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65  $ 64 fF, the same zero as 1.2 kohm with 85 fF

* VARACTORS
* Accumulation-mode pfet: gate on the output, drain, source and well on vctrl, so a lower vctrl
* accumulates the well and the cell gets slower. The kit's cap_var model overflows a cosh in the
* lane's Newton steps and voids the run, so a plain pfet serves as the MOS varactor.
xvp vctrl outp vctrl vctrl sky130_fd_pr__pfet_01v8 w=11.2 l=0.5 ad=3.25 as=3.25 pd=22.98 ps=22.98  $ wider with the five-unit tail, whose deeper degeneration leads the phase; section locks at 0.55 vdd at ss_hot
xvn vctrl outn vctrl vctrl sky130_fd_pr__pfet_01v8 w=11.2 l=0.5 ad=3.25 as=3.25 pd=22.98 ps=22.98
cw_outp outp vss 3f  $ wire
cw_outn outn vss 3f  $ wire
.ends
