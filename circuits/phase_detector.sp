.subckt pd_buffer inp inn outp outn ibias vdd vss
xrcm vdd top vss sky130_fd_pr__res_high_po w=2 l=31  $ 5.4 kohm, output common mode near vdd - 0.55 V for the native quads' drain room
xrlp top outp vss sky130_fd_pr__res_high_po w=1 l=7.8  $ 3 kohm, 0.24 V swing at 80 uA
xrln top outn vss sky130_fd_pr__res_high_po w=1 l=7.8
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ the delay cell's input pair, so dlyp sees a cell input
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmt tail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 80 uA
cw_top top vss 2f  $ wire
cw_tail tail vss 2f  $ wire
cw_outp outp vss 4f  $ wire to both mixers
cw_outn outn vss 4f  $ wire
.ends

.subckt pd_switch a b gate well
xs a gate b well sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ shortest lvt pfet, about 1 kohm into the mixer gates, equal on both inputs
.ends

.subckt pd_inverter in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends

.subckt pd_comparator inp inn flag ibias vdd vss
* out falls only once inn is above inp by the drop on xr at half the tail current (18 mV at tt). The
* drop follows the mixer loads' poly and hardly temperature, because the mixer output for a large error
* is least at hot low-poly corners, while in lock it sits furthest off at -40 C.
* out cannot fall below the tail node, so a pfet stage makes the logic level.
xa da inp tc vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ weak inversion, standard threshold so the pair stays saturated under the lvt diode at ss_cold
xb out inn tb vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr tb tc vss sky130_fd_pr__res_high_po w=2 l=17.8  $ 3.1 kohm, the mixer loads' width
xpa da da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb out da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt tc ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 10 uA
xps flag out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ xpa at twice its current, so the flag turns where the pair balances
xns flag ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 10 uA
cw_out out vss 2f  $ wire
cw_flag flag vss 2f  $ wire
.ends

.subckt pd_nor out a b vdd vss
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xpb out b mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xna out a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends

.subckt phase_detector refp refn dlyp dlyn chop preset vctrl dll_lock ibias vdd vss

* REFERENCE
xmi ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 20 uA in two units
xmpr pb ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppr pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ pfet reference, 10 uA a unit
cw_ibias ibias vss 5f  $ wire
cw_pb pb vss 5f  $ wire

* CHOP PHASES
* chopd and chopb come from equal inverters, so the two switch sets overlap by a gate delay and the
* mixer outputs never float.
xic1 chop chopb vdd vss pd_inverter
xic2 chopb chopd vdd vss pd_inverter
cw_chop chopd vss 10f  $ wire to eight switches
cw_chopb chopb vss 10f  $ wire

* INPUT BUFFERS
* Equal buffers give both inputs one swing and keep the quads' gate load and the chopper off
* the replica output, which then sees a cell input only.
xbr refp refn refbp refbn ibias vdd vss pd_buffer
xbd dlyp dlyn dlybp dlybn ibias vdd vss pd_buffer

* INPUT CHOPPER
* The reference is swapped while chopd is high. The delayed clock passes an equal switch set that
* stays straight, so both inputs see the same series resistance and junctions.
xsr1 refbp bufrp chopd vdd pd_switch
xsr2 refbn bufrn chopd vdd pd_switch
xsr3 refbp bufrn chopb vdd pd_switch
xsr4 refbn bufrp chopb vdd pd_switch
xsd1 dlybp bufdp vss vdd pd_switch
xsd2 dlybn bufdn vss vdd pd_switch
xsd3 dlybp bufdn vdd vdd pd_switch
xsd4 dlybn bufdp vdd vdd pd_switch

* MIXERS
* In phase, yp falls below yn. Two Gilbert cells share the loads, one switching on each input.
* The charge that a quad's source nodes draw at the lower pair's edges gives a cell an offset of
* about 20 degrees, and in the second cell it has the opposite sign, so the pair cancels it.
xla1 xa1 bufdp ta vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 5 uA/um
xla2 xa2 bufdn ta vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlat ta ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 40 uA
xqa1 yp bufrp xa1 vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 4 um2 quads, 5 mV sigma, chopped
xqa2 yn bufrn xa1 vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xqa3 yn bufrp xa2 vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xqa4 yp bufrn xa2 vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlb1 xb1 bufrp tb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlb2 xb2 bufrn tb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlbt tb ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqb1 yp bufdp xb1 vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xqb2 yn bufdn xb1 vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xqb3 yn bufdp xb2 vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xqb4 yp bufdn xb2 vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
cw_xa1 xa1 vss 2f  $ wire
cw_xa2 xa2 vss 2f  $ wire
cw_xb1 xb1 vss 2f  $ wire
cw_xb2 xb2 vss 2f  $ wire
cw_yp yp vss 4f  $ wire
cw_yn yn vss 4f  $ wire

* OUTPUT CHOPPER
xso1 yp op chopd vdd pd_switch
xso2 yn on chopd vdd pd_switch
xso3 yp on chopb vdd pd_switch
xso4 yn op chopb vdd pd_switch

* MIXER LOADS
xrop vdd op vss sky130_fd_pr__res_high_po w=2 l=38  $ 6.3 kohm, 0.24 % mismatch
xron vdd on vss sky130_fd_pr__res_high_po w=2 l=38
xcop op vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15  $ 0.45 pF, 56 MHz with the load, well above the loop's crossover
xcon on vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* TRANSCONDUCTOR
* A symmetric amplifier turns the filtered mixer output into the current that charges the
* filter, and swings vctrl close to both rails. Its pair and mirrors are large for offset,
* because they sit after the output chopper.
xo1 da op to vss sky130_fd_pr__nfet_01v8 w=12 l=4 m=2 mult=2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 96 um2, 0.5 mV sigma, gm near 1 mS, standard threshold so the tail sits low enough for the pair to saturate
xo2 db on to vss sky130_fd_pr__nfet_01v8 w=12 l=4 m=2 mult=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xot to ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 60 uA in lock
xob1 to boost bt vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ switch
xob2 bt ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as much again while the phase error is large
xpa da da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 m=4 mult=4 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ 256 um2 mirrors, short and wide so vo stays in saturation up to 0.85 vdd at ss_cold
xpa2 vo da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 m=4 mult=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpb db db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 m=4 mult=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpb2 dn db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 m=4 mult=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xna dn dn vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 m=4 mult=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 256 um2 and wide, so its pole keeps pace with the pfet side
xna2 vo dn vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 m=4 mult=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
cw_da da vss 3f  $ wire
cw_db db vss 3f  $ wire
cw_dn dn vss 3f  $ wire

* OUTPUT GATE
* The amplifier keeps running while vctrl is preset, so its mirrors are biased at release. Only
* its output is parted from vctrl, which then sees a kick of about 20 mV.
xip preset run vdd vss pd_inverter
xgn vo run vctrl vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ about 300 ohm with the pfet
xgp vo preset vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
cw_vo vo vss 3f  $ wire
cw_vctrl vctrl vss 20f  $ wire to the filter and the sections

* PHASE-ERROR FLAG
* large rises when the filtered mixer output leaves about +-18 mV at tt (15 to 22 mV over the
* corners), near 55 ps of phase error at the mixer's 0.34 mV/ps.
xcp op on errorn ibias vdd vss pd_comparator
xcn on op errorp ibias vdd vss pd_comparator
xnl1p nl errorn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xnl2p small errorp nl vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xnl1n small errorn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnl2n small errorp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xil small large vdd vss pd_inverter
cw_large large vss 3f  $ wire

* FLAG FILTER
* dll_lock reads large through a 10 ns RC, because the chop ripple and data on vctrl lift the
* mixer output past the flag for 2 to 3 ns at ss_cold. The boost latch keeps the fast flag.
xrf large largef vss sky130_fd_pr__res_xhigh_po w=1 l=25  $ 50 kohm
xcf largef vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 0.2 pF
xif1 largef largeb vdd vss pd_inverter
xif2 largeb filtered vdd vss pd_inverter

* START-UP BOOST
* The preset sets the boost latch and the first small phase error after release clears it. A boost
* that followed the flag would step the amplifier's current at every crossing and keep the loop ringing.
xbr1 clear large preset vdd vss pd_nor
xbl1 boost clear boostb vdd vss pd_nor
xbl2 boostb preset boost vdd vss pd_nor
cw_boost boost vss 3f  $ wire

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
* hb is high above the upper threshold and lb is high above the lower one. dll_lock needs the
* window and a small phase error, because the preset already sits inside the window.
xi1 hb below vdd vss pd_inverter
xn1p outside below vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn2p outside lb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn1n outside below nx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn2n nx lb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xr1p ny outside vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xr2p dll_lock filtered ny vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xr1n dll_lock outside vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr2n dll_lock filtered vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_dll_lock dll_lock vss 5f  $ wire
.ends
