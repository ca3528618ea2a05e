.subckt clock_section inp inn outp outn vctrl nbias vdd vss
* Four cells, half a main-line section, so the clock's CMOS buffer and the sampler aperture are taken
* back at tt: with seven cells the tt lane sampled 0.45 UI late.
x1 inp inn a1 b1 vctrl nbias vdd vss delay_cell
x2 a1 b1 a2 b2 vctrl nbias vdd vss delay_cell
x3 a2 b2 a3 b3 vctrl nbias vdd vss delay_cell
x4 a3 b3 outp outn vctrl nbias vdd vss delay_cell
cw_vctrl vctrl vss 10f  $ wire
cw_nbias nbias vss 10f  $ wire
.ends
