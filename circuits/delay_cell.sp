.subckt delay_cell inp inn outp outn vctrl nbias vdd vss

* LOAD
* A shared resistor to vdd sets the common mode near vdd - 0.4 V, so the two load
* resistors alone set the differential gain.
xrcm vdd top vss sky130_fd_pr__res_high_po w=2 l=5.05  $ 1.0 kohm, 0.27 V at 266 uA
xrlp top outp vss sky130_fd_pr__res_high_po w=1 l=1.38  $ 830 ohm, gm R = 1
xrln top outn vss sky130_fd_pr__res_high_po w=1 l=1.38
cw_top top vss 2f  $ wire

* PAIR
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 23 uA/um, gm/ID near 10 (tt table), 1.5 um2 to hold the offset near 4 mV
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ eight bias units, 266 uA at tt
cw_tail tail vss 2f  $ wire

* VARACTORS
* Accumulation-mode pfet: gate on the output, drain, source and well on vctrl, so a higher vctrl
* depletes the well and the cell gets faster. The kit's cap_var model overflows a cosh in the lane's
* Newton steps and voids the run, so a plain pfet serves as the MOS varactor.
xvp vctrl outp vctrl vctrl sky130_fd_pr__pfet_01v8 w=18 l=0.5 ad=5.22 as=5.22 pd=36.6 ps=36.6  $ section 679 to 324 ps over vctrl at tt, 742 to 361 at ss_cold
xvn vctrl outn vctrl vctrl sky130_fd_pr__pfet_01v8 w=18 l=0.5 ad=5.22 as=5.22 pd=36.6 ps=36.6
cw_outp outp vss 3f  $ wire
cw_outn outn vss 3f  $ wire
.ends
