* LOCAL CELLS

.subckt ser8_inv a y vdd vss wn=0.42 wp=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ twice the nmos for equal edges
.ends

* Transparent while en is high. The input is a clocked inverter and the keeper a weaker one.
* wi and wo are the nmos widths of the input and output inverters, and each pmos is twice its nmos.
.subckt ser8_latch d q en enb vdd vss wi=0.42 wo=0.42
xip1 ipu d vdd vdd sky130_fd_pr__pfet_01v8 w={2*wi} l=0.15 ad={0.29*2*wi} as={0.29*2*wi} pd={2*2*wi+0.58} ps={2*2*wi+0.58} $ stacked pmos at twice the nmos
xip2 x enb ipu vdd sky130_fd_pr__pfet_01v8 w={2*wi} l=0.15 ad={0.29*2*wi} as={0.29*2*wi} pd={2*2*wi+0.58} ps={2*2*wi+0.58} $ as xip1
xin2 x en ipd vss sky130_fd_pr__nfet_01v8 w={wi} l=0.15 ad={0.29*wi} as={0.29*wi} pd={2*wi+0.58} ps={2*wi+0.58} $ minimum unless it drives a wide output
xin1 ipd d vss vss sky130_fd_pr__nfet_01v8 w={wi} l=0.15 ad={0.29*wi} as={0.29*wi} pd={2*wi+0.58} ps={2*wi+0.58} $ as xin2
xon q x vss vss sky130_fd_pr__nfet_01v8 w={wo} l=0.15 ad={0.29*wo} as={0.29*wo} pd={2*wo+0.58} ps={2*wo+0.58} $ minimum where it drives one latch or mux input
xop q x vdd vdd sky130_fd_pr__pfet_01v8 w={2*wo} l=0.15 ad={0.29*2*wo} as={0.29*2*wo} pd={2*2*wo+0.58} ps={2*2*wo+0.58} $ twice the nmos
xkp1 kpu q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper, half the input pmos so the input wins
xkp2 x en kpu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xkp1
xkn2 x enb kpd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xkn1 kpd q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
.ends

* Clocked-inverter 2:1, a while sel is high and b while it is low. Widths as in ser8_latch.
.subckt ser8_mux a b y sel selb vdd vss wi=0.42 wo=0.42
xap1 apu a vdd vdd sky130_fd_pr__pfet_01v8 w={2*wi} l=0.15 ad={0.29*2*wi} as={0.29*2*wi} pd={2*2*wi+0.58} ps={2*2*wi+0.58} $ stacked pmos at twice the nmos
xap2 m selb apu vdd sky130_fd_pr__pfet_01v8 w={2*wi} l=0.15 ad={0.29*2*wi} as={0.29*2*wi} pd={2*2*wi+0.58} ps={2*2*wi+0.58} $ as xap1
xan2 m sel apd vss sky130_fd_pr__nfet_01v8 w={wi} l=0.15 ad={0.29*wi} as={0.29*wi} pd={2*wi+0.58} ps={2*wi+0.58} $ minimum in the first stages
xan1 apd a vss vss sky130_fd_pr__nfet_01v8 w={wi} l=0.15 ad={0.29*wi} as={0.29*wi} pd={2*wi+0.58} ps={2*wi+0.58} $ as xan2
xbp1 bpu b vdd vdd sky130_fd_pr__pfet_01v8 w={2*wi} l=0.15 ad={0.29*2*wi} as={0.29*2*wi} pd={2*2*wi+0.58} ps={2*2*wi+0.58} $ as xap1
xbp2 m sel bpu vdd sky130_fd_pr__pfet_01v8 w={2*wi} l=0.15 ad={0.29*2*wi} as={0.29*2*wi} pd={2*2*wi+0.58} ps={2*2*wi+0.58} $ as xap1
xbn2 m selb bpd vss sky130_fd_pr__nfet_01v8 w={wi} l=0.15 ad={0.29*wi} as={0.29*wi} pd={2*wi+0.58} ps={2*wi+0.58} $ as xan2
xbn1 bpd b vss vss sky130_fd_pr__nfet_01v8 w={wi} l=0.15 ad={0.29*wi} as={0.29*wi} pd={2*wi+0.58} ps={2*wi+0.58} $ as xan2
xon y m vss vss sky130_fd_pr__nfet_01v8 w={wo} l=0.15 ad={0.29*wo} as={0.29*wo} pd={2*wo+0.58} ps={2*wo+0.58} $ drives the next stage's latches
xop y m vdd vdd sky130_fd_pr__pfet_01v8 w={2*wo} l=0.15 ad={0.29*2*wo} as={0.29*2*wo} pd={2*2*wo+0.58} ps={2*2*wo+0.58} $ twice the nmos
cw_m m vss 0.5f $ wire
.ends

* 2:1 stage. The a input is latched while ck is low and selected while it is high. The b input passes
* a second latch, so it arrives half a period later and is stable while ck is low.
.subckt ser8_stage a b y ck ckb vdd vss wm=0.42
xla a a1 ckb ck vdd vss ser8_latch
xlb b b1 ckb ck vdd vss ser8_latch
xlc b1 b2 ck ckb vdd vss ser8_latch
xmux a1 b2 y ck ckb vdd vss ser8_mux wi={wm} wo={wm}
.ends

* Static inverter into a transmission gate that conducts while on is high
.subckt ser8_select d y on onb vdd vss
xin db d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the shared mux node through the gate
xip db d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nmos
xtn y on db vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the inverter, so the gate adds little resistance
xtp y onb db vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nmos
.ends

.subckt ser8 d0 d1 d2 d3 d4 d5 d6 d7 ck1g ck1gb ck500 ck250 q vdd vss

* LOCAL CLOCKS
* The final mux gets its own buffered ck1g pair, so the data-dependent gate load of the latches never moves its edges.
xk1bl ck1g k1b_l vdd vss ser8_inv wn=0.84 wp=1.68 $ three final latches
xk1l ck1gb k1_l vdd vss ser8_inv wn=0.84 wp=1.68 $ as xk1bl
xk1bm ck1g k1b_m vdd vss ser8_inv wn=1 wp=2 $ two transmission gates, fast edges
xk1m ck1gb k1_m vdd vss ser8_inv wn=1 wp=2 $ as xk1bm
xk500b ck500 ck500b vdd vss ser8_inv wn=1.68 wp=3.36 $ two second stages, sets when even changes
xk250b ck250 ck250b vdd vss ser8_inv wn=0.84 wp=1.68 $ four first stages at the word rate

* 4:1 FIRST STAGES
xs1a d0 d4 p04 ck250 ck250b vdd vss ser8_stage
xs1b d2 d6 p26 ck250 ck250b vdd vss ser8_stage
xs1c d1 d5 p15 ck250 ck250b vdd vss ser8_stage
xs1d d3 d7 p37 ck250 ck250b vdd vss ser8_stage

* 4:1 SECOND STAGES
* Wider muxes here, because even has to pass the final latch a within half a ck1g period of the ck500 edge.
xs2e p04 p26 even ck500b ck500 vdd vss ser8_stage wm=0.84
xs2o p15 p37 odd ck500b ck500 vdd vss ser8_stage wm=0.84

* FINAL 2:1 ON CK1G
* Even is latched while ck1g is high and sent while it is low. Odd passes a second latch and is sent while ck1g is high.
* The latches that feed the selects are wider. Even arrives late in the ck1g high phase, and with minimum
* latches s3_a was still settling when its gate opened at ss_cold (24 to 27 ps pp).
xs3la even s3_a k1_l k1b_l vdd vss ser8_latch wi=0.84 wo=1
xs3lb odd s3_b1 k1_l k1b_l vdd vss ser8_latch
xs3lc s3_b1 s3_b k1b_l k1_l vdd vss ser8_latch wi=0.84 wo=1
* Transmission gates from driven inverters, so no stack node floats between selections.
xs3sa s3_a s3m_m k1b_m k1_m vdd vss ser8_select
xs3sb s3_b s3m_m k1_m k1b_m vdd vss ser8_select
xs3n s3m_m s3_n1 vdd vss ser8_inv wn=1.2 wp=2.4 $ light load on the mux node, fan-out of about 4 into xb1

* OUTPUT BUFFER
* Sized for short stage delays into the data inputs of ten legs (about 120 fF). The rise and fall delays
* of each stage drift apart with temperature, and with half these widths q's duty error reached 15 ps at ff_cold.
xb1n s3_n2 s3_n1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=1.09 as=1.09 pd=4.63 ps=4.63 $ fan-out of about 4 from xs3n
xb1p s3_n2 s3_n1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=4 ad=1.81 as=1.81 pd=7.9 ps=7.9 $ twice the nmos
xb2n q s3_n2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.9 as=2.9 pd=11.4 ps=11.4 $ fan-out of about 2 into the legs
xb2p q s3_n2 vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=8 ad=4.57 as=4.57 pd=17.1 ps=17.1 $ 1.75 times the nmos, which delays the rising edge to balance the duty error between ff_cold and ss_hot

* WIRES
* About 0.15 fF/um of minimum metal over the estimated lengths of the block's tracks.
cw_ck250 ck250 vss 8f $ 50 um to the four first stages
cw_ck250b ck250b vss 8f $ as cw_ck250
cw_ck500 ck500 vss 4f $ 25 um to the two second stages
cw_ck500b ck500b vss 4f $ as cw_ck500
cw_k1_l k1_l vss 2f $ three final latches
cw_k1b_l k1b_l vss 2f $ as cw_k1_l
cw_k1_m k1_m vss 1f $ two transmission gates, kept short
cw_k1b_m k1b_m vss 1f $ as cw_k1_m
cw_p04 p04 vss 2f $ first to second stage
cw_p26 p26 vss 2f $ as cw_p04
cw_p15 p15 vss 2f $ as cw_p04
cw_p37 p37 vss 2f $ as cw_p04
cw_even even vss 2f $ second stage to the final latches
cw_odd odd vss 2f $ as cw_even
cw_s3m s3m_m vss 1f $ shared mux node
cw_q q vss 5f $ to the leg inputs of this bit
.ends
