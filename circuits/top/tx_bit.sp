.subckt tx_bit d0 d1 d2 d3 d4 d5 d6 d7 ck1g ck1gb ck500 ck250 pad wen odt pdc0 pdc1 pdc2 pdc3 pdc4 pdc5 puc0 puc1 puc2 puc3 puc4 puc5 vdd vss

* SERIALISER
xser d0 d1 d2 d3 d4 d5 d6 d7 ck1g ck1gb ck500 ck250 q vdd vss ser8
cw_q q vss 30f  $ wire to ten legs

* LEGS AND PAD
xdrv q pad wen odt pdc0 pdc1 pdc2 pdc3 pdc4 pdc5 puc0 puc1 puc2 puc3 puc4 puc5 vdd vss tx_driver
.ends

.subckt tx_driver q pad wen odt pdc0 pdc1 pdc2 pdc3 pdc4 pdc5 puc0 puc1 puc2 puc3 puc4 puc5 vdd vss

* PULL-DOWN LEGS
xpd0 pad q wen pdc0 pdc1 pdc2 pdc3 pdc4 pdc5 vdd vss pod_leg_pd
xpd1 pad q wen pdc0 pdc1 pdc2 pdc3 pdc4 pdc5 vdd vss pod_leg_pd
xpd2 pad q wen pdc0 pdc1 pdc2 pdc3 pdc4 pdc5 vdd vss pod_leg_pd
xpd3 pad q wen pdc0 pdc1 pdc2 pdc3 pdc4 pdc5 vdd vss pod_leg_pd
xpd4 pad q wen pdc0 pdc1 pdc2 pdc3 pdc4 pdc5 vdd vss pod_leg_pd
xpd5 pad q wen pdc0 pdc1 pdc2 pdc3 pdc4 pdc5 vdd vss pod_leg_pd

* PULL-UP LEGS
xpu0 pad q wen odt puc0 puc1 puc2 puc3 puc4 puc5 vdd vss pod_leg_pu
xpu1 pad q wen odt puc0 puc1 puc2 puc3 puc4 puc5 vdd vss pod_leg_pu
xpu2 pad q wen odt puc0 puc1 puc2 puc3 puc4 puc5 vdd vss pod_leg_pu
xpu3 pad q wen odt puc0 puc1 puc2 puc3 puc4 puc5 vdd vss pod_leg_pu

* PAD
* The whole 200 fF of pad and ESD is MIM here. The kit's diode models stop a transient with "timestep too small" as soon
* as the pad rings past a rail, so the ESD diodes' share (about 80 fF at mid level) is carried by the capacitor.
xcpad pad vss sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
cw_pad pad vss 20f  $ wire from legs to pad
.ends
