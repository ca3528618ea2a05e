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
cw_vctrl vctrl vss 10f  $ wire
cw_nbias nbias vss 10f  $ wire
.ends

.subckt delay_line inp inn mainp mainn postp postn vctrl nbias vdd vss
xsec1 inp inn mainp mainn vctrl nbias vdd vss delay_section
xsec2 mainp mainn postp postn vctrl nbias vdd vss delay_section

* SECTION 2 PAD
* Section 1 drives the main tap at full code and section 2, section 2 only the lighter post tap.
* Through the 2 kohm loads that difference alone made section 2 about 80 ps faster at every
* corner. With the post code at 24 the pad leaves section 2 about 10 ps faster at tt
* (second_less_first_ps in the section bench).
xpadp postp vss sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4  $ 84 fF
xpadn postn vss sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
.ends
