* pod_leg_pd
.subckt pod_leg_pd pad data en cal0 cal1 cal2 cal3 cal4 cal5 vdd vss
.ends pod_leg_pd
* pod_leg_pu
.subckt pod_leg_pu pad datab enb cal0 cal1 cal2 cal3 cal4 cal5 vdd vss
.ends pod_leg_pu
* zq_ref
.subckt zq_ref vhalf vdd vss
.ends zq_ref
* sampler_res
.subckt sampler_ref inp inn ck q vdd vss
.ends sampler_ref
