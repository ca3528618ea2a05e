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
