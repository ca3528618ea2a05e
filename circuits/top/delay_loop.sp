.subckt dll_replica ck vref chop preset refp refn dlyp dlyn vctrl dll_lock nbias ibias_pre ibias_pd ibias_tap vdd vss

* CLOCK BUFFER
* The bench clock enters through a preamp, so the replica sees the data's swing and common mode.
xbuf ck vref refp refn ibias_pre vss vdd vss preamp

* REPLICA SECTION
* The phase detector's buffer loads the replica output as the next section's first cell would.
xsec refp refn dlyp dlyn vctrl nbias vdd vss delay_section

* TAP LOADS
* Line section 1 drives the pre tap's input at its input and the main tap's at its output, so the
* replica carries copies of both, biased as the combiner biases them, into one copy of its load.
* The pre tap is trained to codes 10 to 19 over the corners, so its copy runs 14 units and idles 49.
xmain dlyp dlyn tapp tapn vdd tailm vss tap_units units=158   $ main at code 63, 157.5 side units, the LSB's half rounded up
xpreon refp refn tapn tapp vdd tailp vss tap_units units=14   $ pre tap inverted, as in the combiner
xpreidle refp refn tapn tapp vss tailp vss tap_units units=49
xtapd ibias_tap ibias_tap vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=10 m=10   $ the combiner's reference, 2 uA a unit
xtailm tailm ibias_tap vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=474 m=474   $ 3 uA a side unit
xtailp tailp ibias_tap vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=42 m=42
xrlp vdd tapp vss sky130_fd_pr__res_high_po w=2 l=5.3 mult=2 m=2   $ 520 ohm, the combiner's load, so the taps' drains swing as there
xrln vdd tapn vss sky130_fd_pr__res_high_po w=2 l=5.3 mult=2 m=2

* WIRES
* The tap copies sit beside the replica, so its input and output carry a third of the line's tap
* wires. With the detector's buffers also on both, that puts the replica within 3.5 ps of section 1
* under one 500 MHz clock at tt and ss_cold, where the line's full 30 and 15 fF left it 6 to 8 ps slower.
cw_refp refp vss 10f
cw_refn refn vss 10f
cw_dlyp dlyp vss 5f
cw_dlyn dlyn vss 5f
cw_tapp tapp vss 10f   $ as the combiner's output wire
cw_tapn tapn vss 10f

* DETECTOR AND FILTER
xpd refp refn dlyp dlyn chop preset vctrl dll_lock ibias_pd vdd vss phase_detector
xfilter vctrl preset vdd vss loop_filter
.ends

.subckt tap_units inp inn outp outn en tail vss units=1
* Side units of a combiner tap, as its segments are built, switched on by en
xinp outn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult={units} m={units}
xinn outp inn sn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult={units} m={units}
xrp sp mid vss sky130_fd_pr__res_high_po w=0.35 l=12.6 mult={units} m={units}
xrn sn mid vss sky130_fd_pr__res_high_po w=0.35 l=12.6 mult={units} m={units}
xcs sp sn sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 mult={units} m={units}
xsw mid en tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult={units} m={units}
.ends

.subckt vctrl_load vctrl nbias vdd vss cells=12
* Idle delay cells with each output fed back to the opposite input sit at the cells' common mode, so
* their varactors and wells load vctrl as running cells do. Identical cells are one instance.
xcells outn outp outp outn vctrl nbias vdd vss delay_cell m={cells}
.ends
