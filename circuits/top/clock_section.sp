.subckt clock_cell inp inn outp outn vctrl nbias vdd vss
* The clock section stays a schematic, so its cells carry their output wire estimates here: 5 fF, the
* wiring that extraction gives each output of the drawn section's cells, so that the clock path tracks
* the line. The cell's inner nodes get no estimate, because a wrapper cannot reach them.
xcell inp inn outp outn vctrl nbias vdd vss delay_cell
cw_outp outp vss 5f  $ wire
cw_outn outn vss 5f  $ wire
.ends

.subckt clock_section inp inn outp outn ph0 ph1 ph2 ph3 ph4 ph5 vctrl nbias vdd vss
* Twenty-eight cells of the main line. The trim interpolates between the outputs of cells 7, 12, 17,
* 22 and 27, five cells apart because a cell without the main line's tap load is near 35 ps at
* lock, so a segment of 16 steps stays under UI/32 a step.

* HALF PERIOD SWAP
* The first cell takes the receiver's output crossed, so CK follows the WCK edge one UI earlier
* than the one it would follow uncrossed. The seven cells ahead of the first tap then keep the
* rising edge of CK on the even bits and place the transistor eye's passing codes inside 1 to 62 at
* every corner with the threshold moved for read training.
x1 inn inp a1 b1 vctrl nbias vdd vss clock_cell
x2 a1 b1 a2 b2 vctrl nbias vdd vss clock_cell
x3 a2 b2 a3 b3 vctrl nbias vdd vss clock_cell
x4 a3 b3 a4 b4 vctrl nbias vdd vss clock_cell
x5 a4 b4 a5 b5 vctrl nbias vdd vss clock_cell
x6 a5 b5 a6 b6 vctrl nbias vdd vss clock_cell
x7 a6 b6 a7 b7 vctrl nbias vdd vss clock_cell
x8 a7 b7 a8 b8 vctrl nbias vdd vss clock_cell
x9 a8 b8 a9 b9 vctrl nbias vdd vss clock_cell
x10 a9 b9 a10 b10 vctrl nbias vdd vss clock_cell
x11 a10 b10 a11 b11 vctrl nbias vdd vss clock_cell
x12 a11 b11 a12 b12 vctrl nbias vdd vss clock_cell
x13 a12 b12 a13 b13 vctrl nbias vdd vss clock_cell
x14 a13 b13 a14 b14 vctrl nbias vdd vss clock_cell
x15 a14 b14 a15 b15 vctrl nbias vdd vss clock_cell
x16 a15 b15 a16 b16 vctrl nbias vdd vss clock_cell
x17 a16 b16 a17 b17 vctrl nbias vdd vss clock_cell
x18 a17 b17 a18 b18 vctrl nbias vdd vss clock_cell
x19 a18 b18 a19 b19 vctrl nbias vdd vss clock_cell
x20 a19 b19 a20 b20 vctrl nbias vdd vss clock_cell
x21 a20 b20 a21 b21 vctrl nbias vdd vss clock_cell
x22 a21 b21 a22 b22 vctrl nbias vdd vss clock_cell
x23 a22 b22 a23 b23 vctrl nbias vdd vss clock_cell
x24 a23 b23 a24 b24 vctrl nbias vdd vss clock_cell
x25 a24 b24 a25 b25 vctrl nbias vdd vss clock_cell
x26 a25 b25 a26 b26 vctrl nbias vdd vss clock_cell
x27 a26 b26 a27 b27 vctrl nbias vdd vss clock_cell
x28 a27 b27 a28 b28 vctrl nbias vdd vss clock_cell

* PHASE TRIM
xtrim a7 b7 a12 b12 a17 b17 a22 b22 a27 b27 outp outn ph0 ph1 ph2 ph3 ph4 ph5 vctrl nbias vdd vss phase_trim

* LAST CELL DUMMY
* Cell 28 only gives cell 27 the same load as the other tap cells. It drives a pair's gates in
* place of a next cell.
xd1 vdd a28 dtail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as the cell's pair
xd2 vdd b28 dtail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdt dtail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two bias units keep the pair in saturation
cw_vctrl vctrl vss 60f  $ wire along 28 cells
cw_nbias nbias vss 60f  $ wire along 28 cells
.ends
