.subckt rx_bit dq wckp wckn vref vctrl nbias cal
+ cpre0 cpre1 cpre2 cpre3 cpre4 cpre5 cmain0 cmain1 cmain2 cmain3 cmain4 cmain5
+ cpost0 cpost1 cpost2 cpost3 cpost4 cpost5 coff0 coff1 coff2 coff3 coff4 coff5
+ csw0 csw1 csw2 csw3 csw4 csw5 ph0 ph1 ph2 ph3 ph4 ph5 ck500 ck250
+ ev0 ev1 ev2 ev3 od0 od1 od2 od3 er0 er1 er2 er3
+ ibias_pre ibias_crx ibias_comb ibias_sw ibias_dly vdd vss

* REFERENCE AND BIAS
xvref vref vdd vss vref_gen
xbias nbias ibias_dly vdd vss cgm_bias

* DATA PATH
xpre dq vref prep pren ibias_pre cal vdd vss preamp
xline prep pren mainp mainn postp postn vctrl nbias vdd vss delay_line
xcomb prep pren mainp mainn postp postn
+ cpre0 cpre1 cpre2 cpre3 cpre4 cpre5 cmain0 cmain1 cmain2 cmain3 cmain4 cmain5
+ cpost0 cpost1 cpost2 cpost3 cpost4 cpost5 coff0 coff1 coff2 coff3 coff4 coff5
+ combp combn ibias_comb vdd vss combiner
xswing csw0 csw1 csw2 csw3 csw4 csw5 combp combn refp refn refcm ibias_sw vdd vss swing_ref

* SAMPLERS
xeven combp combn refcm refcm ck qe qeb vdd vss sampler
xodd combp combn refcm refcm ckb qo qob vdd vss sampler
xerror combp combn refp refn ck qx qxb vdd vss sampler
xretime qo ck qor vdd vss retime_latch

* DESERIALISERS
* They shift on CKB, half way between the CK-launched changes of all three streams, and load
* their word registers together on one CK edge in four. The load cell takes the trim code's top
* bit. ck500 is not used.
xload ckb ck250 ph5 wclk wclkb vdd vss deser_load
xdeven qe ckb wclk wclkb ev0 ev1 ev2 ev3 vdd vss deser4
xdodd qor ckb wclk wclkb od0 od1 od2 od3 vdd vss deser4
xderror qx ckb wclk wclkb er0 er1 er2 er3 vdd vss deser4

* CLOCK PATH
xcrx wckp wckn crxp crxn ibias_crx vdd vss clock_rx
* The receiver sees the load that the preamp sees from the pre tap and its wire.
xcrxcapp crxp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ about 50 fF
xcrxcapn crxn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsec crxp crxn csecp csecn ph0 ph1 ph2 ph3 ph4 ph5 vctrl nbias vdd vss clock_section
xcbuf csecp csecn ck ckb nbias vdd vss clock_buffer

* WIRES
* The pre tap runs the length of both sections to the combiner, about 300 um a side.
cw_prep prep vss 30f
cw_pren pren vss 30f
cw_mainp mainp vss 15f
cw_mainn mainn vss 15f
cw_postp postp vss 5f
cw_postn postn vss 5f
cw_combp combp vss 12f
cw_combn combn vss 12f
cw_ck ck vss 20f
cw_ckb ckb vss 20f
cw_vctrl vctrl vss 20f
.ends
