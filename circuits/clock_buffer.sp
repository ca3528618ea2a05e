.subckt clock_buffer inp inn ckp ckn nbias vdd vss

* GAIN STAGE
* The section's 0.2 Vppd does not switch the mirror stage fully, so a resistively loaded pair
* on the cells' bias first doubles it.
xgt gtail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sixteen bias units, 533 uA at tt
xg1 gn inp gtail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16  $ twice the cell's pair at twice its current, gm/ID near 10 (tt table)
xg2 gp inn gtail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xgcm vdd gtop vss sky130_fd_pr__res_high_po w=2 l=1.7  $ 0.5 kohm, lowers the common mode 0.27 V for the mirror stage's headroom at ss_cold
xgrp gtop gp vss sky130_fd_pr__res_high_po w=1 l=2.7  $ 1.25 kohm, 0.33 V a side at full switch
xgrn gtop gn vss sky130_fd_pr__res_high_po w=1 l=2.7
cw_gtop gtop vss 2f  $ wire
cw_gtail gtail vss 2f  $ wire
cw_gp gp vss 3f  $ wire
cw_gn gn vss 3f  $ wire

* MIRROR STAGE
xntail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sixteen bias units, so the current follows the cells over the corners
cw_tail tail vss 2f  $ wire
xinp dinp gp tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xinn dinn gn tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xldp dinp dinp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16  $ wide for the least drop at ss_cold
xldn dinn dinn vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* PUSH-PULL MIRRORS
* Each output is pulled up by a copy of one side and down by a twice-mirrored copy of the other.
xupp ckpb dinn vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74  $ 3x
xupn cknb dinp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xcpp mirp dinp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xcpn mirn dinn vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xdmp mirp mirp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdmn mirn mirn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdnp ckpb mirp vss vss sky130_fd_pr__nfet_01v8 w=13 l=0.15 nf=2 ad=1.89 as=3.77 pd=13.58 ps=27.16  $ 3.25x, the fall path has one mirror more
xdnn cknb mirn vss vss sky130_fd_pr__nfet_01v8 w=13 l=0.15 nf=2 ad=1.89 as=3.77 pd=13.58 ps=27.16
cw_mirp mirp vss 1f  $ wire
cw_mirn mirn vss 1f  $ wire

* CROSS-COUPLING
xxpp cknb ckpb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxpn cknb ckpb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xxnp ckpb cknb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxnn ckpb cknb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* OUTPUT INVERTERS
xivpp ckp ckpb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16  $ about 90 fF of sampler, latch and wire
xivpn ckp ckpb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xivnp ckn cknb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ CKB carries two thirds of the CK load
xivnn ckn cknb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_ckpb ckpb vss 1f  $ wire
cw_cknb cknb vss 1f  $ wire
cw_ckp ckp vss 10f  $ wire to two samplers and the retime latch
cw_ckn ckn vss 10f  $ wire to the odd sampler and the deserialisers
.ends
