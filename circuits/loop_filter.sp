.subckt loop_filter vctrl preset vdd vss

* FILTER
xrz vctrl vz vss sky130_fd_pr__res_high_po w=2 l=1  $ 360 ohm, keeps the ripple current off the integrator
xcz vz vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ 5 pF beside about 6 pF of varactor load, so the crossover stays clear of the mixer and mirror poles

* PRESET
* While preset is high the divider holds vctrl near 0.65 vdd and the detector output is parted from it.
* The divider is switched off at release, so it draws nothing in lock.
xipp presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xipn presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xph vdd presetb dtop vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ header, under 1 % of the divider
xrd1 dtop vp vss sky130_fd_pr__res_xhigh_po w=1 l=7  $ 0.35 of the divider
xrd2 vp vss vss sky130_fd_pr__res_xhigh_po w=1 l=13  $ 0.65, about 40 kohm in all
xtn vp preset vctrl vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ release gate
xtp vp presetb vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_vp vp vss 2f  $ wire
cw_vz vz vss 5f  $ wire
.ends
