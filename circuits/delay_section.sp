.subckt delay_section inp inn outp outn vctrl nbias vdd vss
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
x12 a11 b11 outp outn vctrl nbias vdd vss delay_cell
.ends
