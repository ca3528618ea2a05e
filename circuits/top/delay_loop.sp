.subckt dll_replica ck vref refp refn dlyp dlyn vctrl dll_lock nbias ibias_pre ibias_pd vdd vss

* CLOCK BUFFER
* The bench clock enters through a preamp, so the replica sees the data's swing and common mode.
xbuf ck vref refp refn ibias_pre vss vdd vss preamp

* REPLICA SECTION
* The phase detector input loads the replica output as the next section's first cell would.
xsec refp refn dlyp dlyn vctrl nbias vdd vss delay_section

* PHASE DETECTOR
xpd refp refn dlyp dlyn vctrl dll_lock ibias_pd vdd vss phase_detector
.ends
