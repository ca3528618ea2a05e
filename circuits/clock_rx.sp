.subckt clock_rx wckp wckn outp outn ibias vdd vss

* TERMINATION
* Fixed poly, not calibrated: 51 ohm at ff_cold to 73 ohm at ss_hot. Eight strips a line keep
* the current density of the driver legs at the low level.
xrtp vdd wckp vss sky130_fd_pr__res_high_po w=5.73 l=7.3 m=8 mult=8  $ 61 ohm at tt
xrtn vdd wckn vss sky130_fd_pr__res_high_po w=5.73 l=7.3 m=8 mult=8

* INPUT GATES
* Copies of the preamp's DQ and cal gates, held on and off, so that both receivers see the
* same source resistance and junctions and their delays track.
xspn wckp vdd dinp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ as the preamp
xspp wckp vss dinp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcpn wckp vss dinp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ off
xcpp wckp vdd dinp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnn wckn vdd dinn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsnp wckn vss dinn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcnn wckn vss dinn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcnp wckn vdd dinn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_dinp dinp vss 3f  $ wire
cw_dinn dinn vss 3f  $ wire

* ATTENUATORS
* The preamp's divider, 0.4 towards 0.7 VDDQ, which is also the WCK mid level.
xr1p dinp xp vss sky130_fd_pr__res_high_po w=0.69 l=43  $ 21 kohm
xrbp vdd xp vss sky130_fd_pr__res_high_po w=0.69 l=41  $ 20 kohm, long strips because a 1 % ratio error is 6 mV of offset at DQ
xrcp xp vss vss sky130_fd_pr__res_high_po w=0.69 l=97.2  $ 46 kohm
xc1p dinp xp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2  $ 57 fF
xc2p xp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4  $ 34 fF
xr1n dinn xn vss sky130_fd_pr__res_high_po w=0.69 l=43
xrbn vdd xn vss sky130_fd_pr__res_high_po w=0.69 l=41
xrcn xn vss vss sky130_fd_pr__res_high_po w=0.69 l=97.2
xc1n dinn xn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xc2n xn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
cw_xp xp vss 2f  $ wire
cw_xn xn vss 2f  $ wire

* DEGENERATED PAIR
xm1 outn xp sp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.3 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9  $ as the preamp, gm/ID 11 (tt table)
xm2 outp xn sn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.3 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9
xrs sp sn vss sky130_fd_pr__res_high_po w=1.41 l=6.7  $ 1.8 kohm
xrlp vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=13.37  $ 830 ohm
xrln vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=13.37
cw_sp sp vss 2f  $ wire
cw_sn sn vss 2f  $ wire
cw_outp outp vss 4f  $ wire
cw_outn outn vss 4f  $ wire

* TAILS
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16  $ 20 uA reference, two fingers of the tail's
xm3 sp ibias vss vss sky130_fd_pr__nfet_01v8 w=144 l=1 nf=48 ad=20.9 as=21.8 pd=158 ps=164.5  $ 0.48 mA, gm/ID 11 (tt table)
xm4 sn ibias vss vss sky130_fd_pr__nfet_01v8 w=144 l=1 nf=48 ad=20.9 as=21.8 pd=158 ps=164.5
cw_ibias ibias vss 5f  $ wire

.ends
