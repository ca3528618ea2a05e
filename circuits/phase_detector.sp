.subckt phase_detector refp refn dlyp dlyn vctrl dll_lock ibias vdd vss

* REFERENCE
xmi ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 20 uA in two units
xmpr pb ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppr pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ pfet reference, 10 uA a unit
cw_ibias ibias vss 5f  $ wire
cw_pb pb vss 5f  $ wire

* MIXERS
* In phase, op falls below on. Two Gilbert cells share the loads, one switching on each input.
* The charge that a quad's source nodes draw at the lower pair's edges gives a cell an offset
* of about 20 degrees, and in the second cell it has the opposite sign, so the pair cancels it.
* Native quads sit a few hundred millivolts below their gates, so both levels take the inputs
* at the cells' common mode with no level shift.
xla1 xa1 dlyp ta vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 5 uA/um, loads dlyp like a cell input
xla2 xa2 dlyn ta vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlat ta ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 40 uA
xqa1 op refp xa1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ native, small gate on the replica nodes
xqa2 on refn xa1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqa3 on refp xa2 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqa4 op refn xa2 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlb1 xb1 refp tb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ twice xla1, so its quad nodes swing as far on the larger reference
xlb2 xb2 refn tb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlbt tb ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqb1 op dlyp xb1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqb2 on dlyn xb1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqb3 on dlyp xb2 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqb4 op dlyn xb2 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrop vdd op vss sky130_fd_pr__res_high_po w=2 l=38  $ 6.3 kohm, 0.24 % mismatch
xron vdd on vss sky130_fd_pr__res_high_po w=2 l=38
xcop op vdd sky130_fd_pr__cap_mim_m3_1 w=21 l=21  $ 0.9 pF, 28 MHz with the load, takes the 1 GHz product out
xcon on vdd sky130_fd_pr__cap_mim_m3_1 w=21 l=21
cw_xa1 xa1 vss 2f  $ wire
cw_xa2 xa2 vss 2f  $ wire
cw_xb1 xb1 vss 2f  $ wire
cw_xb2 xb2 vss 2f  $ wire

* TRANSCONDUCTOR
* A symmetric amplifier turns the filtered mixer output into the current that charges the
* filter, and swings vctrl close to both rails. Its input pair is large for offset.
xo1 da op to vss sky130_fd_pr__nfet_01v8_lvt w=12 l=4 m=2 mult=2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 96 um2, 0.5 mV sigma, gm near 0.4 mS
xo2 db on to vss sky130_fd_pr__nfet_01v8_lvt w=12 l=4 m=2 mult=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xot to ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 60 uA in lock
xob1 to boost bt vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ switch
xob2 bt ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 60 uA more until lock
xpa da da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 64 um2 mirrors near weak inversion, keeps the pair out of triode
xpa2 vctrl da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpb db db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpb2 dn db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xna dn dn vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ sinks 60 uA down to 0.3 V
xna2 vctrl dn vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
cw_da da vss 3f  $ wire
cw_db db vss 3f  $ wire
cw_dn dn vss 3f  $ wire

* LOOP FILTER
xrz vctrl vz vss sky130_fd_pr__res_high_po w=2 l=1  $ 360 ohm, keeps the ripple current off vctrl
xcz vz vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF integrator, loop time constant near 40 ns
cw_vctrl vctrl vss 20f  $ wire to the sections

* LOCK WINDOW
xrw1 vdd vh vss sky130_fd_pr__res_xhigh_po w=1 l=20  $ thresholds at 0.9 and 0.35 vdd
xrw2 vh vl vss sky130_fd_pr__res_xhigh_po w=1 l=110
xrw3 vl vss vss sky130_fd_pr__res_xhigh_po w=1 l=70
xch1 ha vctrl th vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xch2 hb vh th vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcht th ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 5 uA
xchp1 ha ha vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xchp2 hb ha vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcl1 la vctrl tl vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcl2 lb vl tl vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclt tl pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 5 uA
xcln1 la la vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcln2 lb la vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_hb hb vss 2f  $ wire
cw_lb lb vss 2f  $ wire

* LOCK LOGIC
* hb is high above the upper threshold and lb is high above the lower one.
xi1p below hb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi1n below hb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn1p boost below vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn2p boost lb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn1n boost below nx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn2n nx lb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi2p dll_lock boost vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi2n dll_lock boost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_dll_lock dll_lock vss 5f  $ wire
.ends
