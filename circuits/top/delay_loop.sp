.subckt dll_replica ck vref chop preset refp refn dlyp dlyn vctrl dll_lock nbias ibias_pre ibias_pd vdd vss

* CLOCK BUFFER
* The bench clock enters through a preamp, so the replica sees the data's swing and common mode.
xbuf ck vref refp refn ibias_pre vss vdd vss preamp

* REPLICA SECTION
* The phase detector's buffer loads the replica output as the next section's first cell would.
xsec refp refn dlyp dlyn vctrl nbias vdd vss delay_section

* DETECTOR AND FILTER
xpd refp refn dlyp dlyn chop preset vctrl dll_lock ibias_pd vdd vss phase_detector
xfilter vctrl preset vdd vss loop_filter
.ends

.subckt vctrl_load vctrl nbias vdd vss cells=12
* Idle delay cells with each output fed back to the opposite input sit at the cells' common mode, so
* their varactors and wells load vctrl as running cells do. Identical cells are one instance.
xcells outn outp outp outn vctrl nbias vdd vss delay_cell m={cells}
.ends
