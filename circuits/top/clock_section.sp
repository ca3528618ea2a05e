.subckt clock_section inp inn outp outn ph0 ph1 ph2 ph3 ph4 vctrl nbias vdd vss
* The eight cells of a main-line section. The trim interpolates between the outputs of cells 1, 4
* and 7, which sets the sampling instant 1 to 7 cells after the receiver.
x1 inp inn a1 b1 vctrl nbias vdd vss delay_cell
x2 a1 b1 a2 b2 vctrl nbias vdd vss delay_cell
x3 a2 b2 a3 b3 vctrl nbias vdd vss delay_cell
x4 a3 b3 a4 b4 vctrl nbias vdd vss delay_cell
x5 a4 b4 a5 b5 vctrl nbias vdd vss delay_cell
x6 a5 b5 a6 b6 vctrl nbias vdd vss delay_cell
x7 a6 b6 a7 b7 vctrl nbias vdd vss delay_cell
x8 a7 b7 a8 b8 vctrl nbias vdd vss delay_cell

* PHASE TRIM
xtrim a1 b1 a4 b4 a7 b7 outp outn ph0 ph1 ph2 ph3 ph4 vctrl nbias vdd vss phase_trim

* LAST CELL DUMMY
* Cell 8 only matches the section's length and the load on cell 7. It drives a pair's gates in
* place of a next cell.
xd1 vdd a8 dtail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ as the cell's pair
xd2 vdd b8 dtail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdt dtail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two bias units keep the pair in saturation
cw_vctrl vctrl vss 20f  $ wire
cw_nbias nbias vss 20f  $ wire
.ends
