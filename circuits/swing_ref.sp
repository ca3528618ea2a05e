.subckt swing_ref csw0 csw1 csw2 csw3 csw4 csw5 cmsensep cmsensen refp refn refcm ibias vdd vss

* REPLICA LOAD
* Three combiner load units in series, so the replica runs at one sixth of the combiner current.
xrp1 vdd rp1 vss sky130_fd_pr__res_high_po w=2 l=4.25 mult=1 m=1
xrp2 rp1 rp2 vss sky130_fd_pr__res_high_po w=2 l=4.25 mult=1 m=1
xrp3 rp2 refp vss sky130_fd_pr__res_high_po w=2 l=4.25 mult=1 m=1
xrn1 vdd rn1 vss sky130_fd_pr__res_high_po w=2 l=4.25 mult=1 m=1
xrn2 rn1 rn2 vss sky130_fd_pr__res_high_po w=2 l=4.25 mult=1 m=1
xrn3 rn2 refn vss sky130_fd_pr__res_high_po w=2 l=4.25 mult=1 m=1
xcrp refp vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 mult=1 m=1   $ 0.46 pF against error sampler kickback
xcrn refn vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 mult=1 m=1
cw_refp refp vss 10f   $ wire to the error sampler
cw_refn refn vss 10f   $ wire

* BIAS
xnb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=10 m=10   $ 2 uA a unit at 20 uA
xrbd1 vdd vbd vss sky130_fd_pr__res_xhigh_po w=0.35 l=5 mult=1 m=1   $ dump gates at 0.78 vdd
xrbd2 vbd vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=18 mult=1 m=1

* CODE COMPLEMENTS
xi0p csw0b csw0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi0n csw0b csw0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi1p csw1b csw1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi1n csw1b csw1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi2p csw2b csw2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi2n csw2b csw2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi3p csw3b csw3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi3n csw3b csw3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi4p csw4b csw4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi4n csw4b csw4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi5p csw5b csw5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi5n csw5b csw5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* TILTED PAIR AND SWING DAC
xtpn refn vbd tw vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98   $ held fully on, at the dump gate level
xtpp refp vss tw vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98   $ held off, matches refn loading
xs0 tw csw0 iw0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=1 m=1
xd0 dw csw0b iw0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=1 m=1
xt0 iw0 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 mult=1 m=1   $ 2.4 uA, 6.4 mV a step
xs1 tw csw1 iw1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=2 m=2
xd1 dw csw1b iw1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=2 m=2
xt1 iw1 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 mult=2 m=2
xs2 tw csw2 iw2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=4 m=4
xd2 dw csw2b iw2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=4 m=4
xt2 iw2 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 mult=4 m=4
xs3 tw csw3 iw3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=8 m=8
xd3 dw csw3b iw3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=8 m=8
xt3 iw3 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 mult=8 m=8
xs4 tw csw4 iw4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=16 m=16
xd4 dw csw4b iw4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=16 m=16
xt4 iw4 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 mult=16 m=16
xs5 tw csw5 iw5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=32 m=32
xd5 dw csw5b iw5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=32 m=32
xt5 iw5 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 mult=32 m=32
xdwp refp vbd dw vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2   $ splits the unused units equally
xdwn refn vbd dw vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2

* COMMON-MODE SENSE
* Kit poly of 200k a side keeps the load on the combiner output under 0.2 % of its own.
xscp cmsensep cmx vss sky130_fd_pr__res_xhigh_po w=0.35 l=28 mult=1 m=1
xscn cmsensen cmx vss sky130_fd_pr__res_xhigh_po w=0.35 l=28 mult=1 m=1
xsrp refp refcm vss sky130_fd_pr__res_xhigh_po w=0.35 l=28 mult=1 m=1
xsrn refn refcm vss sky130_fd_pr__res_xhigh_po w=0.35 l=28 mult=1 m=1
cw_cmx cmx vss 5f   $ wire from the combiner output

* COMMON-MODE AMPLIFIER
xat at ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2   $ 4 uA tail keeps the loop slow
xa1 ad cmx at vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 1 uA/um, gm/ID 18 (tt table)
xa2 ao refcm at vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa3 ad ad vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ low threshold keeps the output range wide
xa4 ao ad vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcc ao vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1 m=1   $ dominant pole, 1.8 pF

* COMMON-MODE CURRENT
xlp lm ao vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4   $ 10 x the amplifier load, 20 uA when balanced
xlm lm lm vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
xcmp refp lm vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8   $ 4 x, about 77 uA a side
xcmn refn lm vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8
.ends
