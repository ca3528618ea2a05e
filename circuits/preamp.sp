.subckt preamp dq vref outp outn ibias cal vdd vss

* CAL INVERTER
xcalbn calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static select, minimum size
xcalbp calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* INPUT GATES
* Low-threshold devices on both sides of every gate, because a standard gate has almost no
* conduction near 1 V at ss_cold and its resistance would then bend the transfer curve.
xsdn dq calb din vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ under 1.8 kohm at ss_cold, twice the width adds 40 fF on the pad
xsdp dq cal din vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcdn vref cal din vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ carries no current, so small
xcdp vref calb din vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrn vref vdd rin vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ copy of the DQ gate, always on
xsrp vref vss rin vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcrn vref vss rin vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ copy of the cal gate, always off
xcrp vref vdd rin vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_din din vss 3f  $ wire
cw_rin rin vss 3f  $ wire

* ATTENUATORS
* Each input is divided by 0.4 towards 0.7 VDDQ, the level of VREF, so no current flows into
* VREF and the gates of the pair stay between 0.96 and 1.55 V over the whole DQ range.
xr1p din xp vss sky130_fd_pr__res_high_po w=0.69 l=43  $ 21 kohm, loads the 60 ohm pad by 0.2 %
xrbp vdd xp vss sky130_fd_pr__res_high_po w=0.69 l=41  $ 20 kohm, long strips because a 1 % ratio error is 6 mV of offset at DQ
xrcp xp vss vss sky130_fd_pr__res_high_po w=0.69 l=97.2  $ 46 kohm
xc1p din xp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2  $ 57 fF, matches the high-frequency ratio to 0.4
xc2p xp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4  $ 34 fF, so that MIM sets most of the ratio at every corner
xr1n rin xn vss sky130_fd_pr__res_high_po w=0.69 l=43
xrbn vdd xn vss sky130_fd_pr__res_high_po w=0.69 l=41
xrcn xn vss vss sky130_fd_pr__res_high_po w=0.69 l=97.2
xc1n rin xn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xc2n xn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
cw_xp xp vss 2f  $ wire
cw_xn xn vss 2f  $ wire

* DEGENERATED PAIR
xm1 outn xp sp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.3 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9  $ 12 uA/um, gm/ID 11 (tt table), leaves the tails 66 mV of saturation margin at ss_hot
xm2 outp xn sn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.3 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9
xrs sp sn vss sky130_fd_pr__res_high_po w=1.41 l=5.35  $ 1.45 kohm, gain 0.32 with the load
xcs sp sn sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4  $ 40 fF, zero near 2.7 GHz keeps the 1 GHz gain rising with the DC gain
xrlp vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=13.37  $ 830 ohm, 0.4 V drop at 0.48 mA, wide because the head mismatch dominates a narrow strip
xrln vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=13.37
cw_sp sp vss 2f  $ wire
cw_sn sn vss 2f  $ wire
cw_outp outp vss 4f  $ wire
cw_outn outn vss 4f  $ wire

* TAILS
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16  $ 20 uA reference, two fingers of the tail's
xm3 sp ibias vss vss sky130_fd_pr__nfet_01v8 w=144 l=1 nf=48 ad=20.9 as=21.8 pd=158 ps=164.5  $ 0.48 mA, gm/ID 11 (tt table), vdsat 0.15 V, area for 4 mV of offset at DQ
xm4 sn ibias vss vss sky130_fd_pr__nfet_01v8 w=144 l=1 nf=48 ad=20.9 as=21.8 pd=158 ps=164.5
cw_ibias ibias vss 5f  $ wire

.ends
