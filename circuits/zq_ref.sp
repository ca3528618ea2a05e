.subckt zq_ref vhalf vdd vss

* DIVIDER
* Two equal xhigh-poly strips, about 12 kohm each, so 75 uA from VDDQ. The comparator's kickback charge
* flows through this source resistance, and at 50 kohm a strip it moved vhalf by a code's worth (5 mV).
xrtop vdd vhalf vss sky130_fd_pr__res_xhigh_po w=1.41 l=8.5
xrbot vhalf vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=8.5

* DECOUPLING
* Split to both rails so that vhalf follows VDDQ during a supply step.
xctop vdd vhalf sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcbot vhalf vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends
