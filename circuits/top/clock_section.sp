.subckt clock_section inp inn outp outn ph0 ph1 ph2 ph3 ph4 vctrl nbias vdd vss
* Eleven cells of the main line. The trim interpolates between the clock receiver's output and the
* outputs of cells 5 and 10, five cells apart because a cell without the main line's tap load is
* near 35 ps at lock. The first tap is the receiver itself, because the converter's delay grows at
* ss_cold and the trim needs the earliest instant the path can give.
x1 inp inn a1 b1 vctrl nbias vdd vss delay_cell
x2 a1 b1 a2 b2 vctrl nbias vdd vss delay_cell
x3 a2 b2 a3 b3 vctrl nbias vdd vss delay_cell
x4 a3 b3 a4 b4 vctrl nbias vdd vss delay_cell
x5 a4 b4 a5 b5 vctrl nbias vdd vss delay_cell
x6 a5 b5 a6 b6 vctrl nbias vdd vss delay_cell
x7 a6 b6 a7 b7 vctrl nbias vdd vss delay_cell
x8 a7 b7 a8 b8 vctrl nbias vdd vss delay_cell
x9 a8 b8 a9 b9 vctrl nbias vdd vss delay_cell
x10 a9 b9 a10 b10 vctrl nbias vdd vss delay_cell
x11 a10 b10 a11 b11 vctrl nbias vdd vss delay_cell

* PHASE TRIM
xtrim inp inn a5 b5 a10 b10 outp outn ph0 ph1 ph2 ph3 ph4 vctrl nbias vdd vss phase_trim

* LAST CELL DUMMY
* Cell 11 only gives cell 10 the same load as the other tap cells. It drives a pair's gates in
* place of a next cell.
xd1 vdd a11 dtail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as the cell's pair
xd2 vdd b11 dtail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdt dtail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two bias units keep the pair in saturation
cw_vctrl vctrl vss 20f  $ wire
cw_nbias nbias vss 20f  $ wire
.ends
