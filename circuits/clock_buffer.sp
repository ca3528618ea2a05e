.subckt clock_buffer inp inn ckp ckn vdd vss

* BIAS
xrbias vdd nbias vss sky130_fd_pr__res_xhigh_po w=0.35 l=3.6 $ about 26 kohm, 40 uA reference at tt
xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for mirror accuracy
xntail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 5x the reference, 200 uA

* INPUT PAIR
* Offset moves the crossing by about 1 ps per mV at 0.3 Vppd, so the pair has 1.8 um2 of gate.
xinp dinp inp tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ gm/ID 15 at 100 uA (tt table), switches fully at 0.3 Vppd
xinn dinn inn tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xinp
xldp dinp dinp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode load, about 0.9 V at the full tail current
xldn dinn dinn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xldp

* PUSH-PULL MIRRORS
* Each output is pulled up by a copy of one side and down by a twice-mirrored copy of the
* other, so ckp and ckn rise through equal paths and their rising edges stay half a cycle apart.
xupp ckpb dinn vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 3x, 600 uA pull-up
xupn cknb dinp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xupp
xcpp mirp dinp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1x copy into the nmos mirror
xcpn mirn dinn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xcpp
xdmp mirp mirp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos diode
xdmn mirn mirn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xdmp
xdnp ckpb mirp vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3x, 600 uA pull-down
xdnn cknb mirn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xdnp

* CROSS-COUPLING
xxpp cknb ckpb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, aligns the two edges
xxpn cknb ckpb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ weak
xxnp ckpb cknb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak
xxnn ckpb cknb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ weak

* OUTPUT INVERTERS
xivpp ckp ckpb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 60 ps edges into about 55 fF of sampler and deserialiser clock
xivpn ckp ckpb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the pmos width
xivnp ckn cknb vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=0.15 ad=1.57 as=1.57 pd=11.38 ps=11.38 $ two thirds of xivpp, CKB carries two thirds of the CK load
xivnn ckn cknb vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.78 as=0.78 pd=5.98 ps=5.98 $ half the pmos width

* WIRES
cw_ckp ckp vss 10f $ wire to two samplers and the retime latch
cw_ckn ckn vss 10f $ wire to the odd sampler and the deserialisers
cw_ckpb ckpb vss 1f $ wire
cw_cknb cknb vss 1f $ wire
.ends
