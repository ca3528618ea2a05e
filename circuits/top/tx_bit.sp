.subckt tx_bit d0 d1 d2 d3 d4 d5 d6 d7 ck1g ck1gb ck500 ck250 pad wen odt pdc0 pdc1 pdc2 pdc3 pdc4 pdc5 puc0 puc1 puc2 puc3 puc4 puc5 vdd vss

* SERIALISER
xser d0 d1 d2 d3 d4 d5 d6 d7 ck1g ck1gb ck500 ck250 q vdd vss ser8
cw_q q vss 30f  $ wire to ten legs

* LEGS AND PAD
xdrv q pad wen odt pdc0 pdc1 pdc2 pdc3 pdc4 pdc5 puc0 puc1 puc2 puc3 puc4 puc5 vdd vss tx_driver
.ends

.subckt tx_driver q pad wen odt pdc0 pdc1 pdc2 pdc3 pdc4 pdc5 puc0 puc1 puc2 puc3 puc4 puc5 vdd vss

* LEGS
* The six pull-down legs share data and code, and so do the four pull-up legs, so each group is placed once
* with every element at m=6 or m=4 (pod_leg_pd_m6, pod_leg_pu_m4, written into the deck by koltap.write from
* the cells). An m= on this line alone is not enough, because ngspice passes it into a kit device only when
* that device is called with m= somewhere else in the deck.
xpd pad q wen pdc0 pdc1 pdc2 pdc3 pdc4 pdc5 vdd vss pod_leg_pd_m6
xpu pad q wen odt puc0 puc1 puc2 puc3 puc4 puc5 vdd vss pod_leg_pu_m4

* PAD
* The whole 200 fF of pad and ESD is MIM here. The kit's diode models stop a transient with "timestep too small" as soon
* as the pad rings past a rail, so the ESD diodes' share (about 80 fF at mid level) is carried by the capacitor.
xcpad pad vss sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
cw_pad pad vss 20f  $ wire from legs to pad
.ends
