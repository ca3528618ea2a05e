.subckt combiner prep pren mainp mainn postp postn
+ cpre0 cpre1 cpre2 cpre3 cpre4 cpre5 cmain0 cmain1 cmain2 cmain3 cmain4 cmain5
+ cpost0 cpost1 cpost2 cpost3 cpost4 cpost5 coff0 coff1 coff2 coff3 coff4 coff5
+ outp outn ibias vdd vss

* LOAD
xrlp vdd outp vss sky130_fd_pr__res_high_po w=2 l=5.3 mult=2 m=2   $ 520 ohm, 0.47 V drop at 0.9 mA a side, kept under 0.5 V so the samplers still resolve 2 mV at ss_cold
xrln vdd outn vss sky130_fd_pr__res_high_po w=2 l=5.3 mult=2 m=2
cw_outp outp vss 10f   $ wire to three samplers and the swing reference
cw_outn outn vss 10f   $ wire

* BIAS
xnb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=10 m=10   $ 2 uA a unit at 20 uA
xcnb ibias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=1 m=1   $ holds the tail gates against code steps
xrbd1 vdd vbd vss sky130_fd_pr__res_xhigh_po w=0.35 l=5 mult=1 m=1   $ dump gates at 0.78 vdd
xrbd2 vbd vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=18 mult=1 m=1

* CODE COMPLEMENTS
xipre0p cpre0b cpre0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xipre0n cpre0b cpre0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xipre1p cpre1b cpre1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xipre1n cpre1b cpre1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xipre2p cpre2b cpre2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xipre2n cpre2b cpre2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xipre3p cpre3b cpre3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xipre3n cpre3b cpre3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xipre4p cpre4b cpre4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xipre4n cpre4b cpre4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xipre5p cpre5b cpre5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xipre5n cpre5b cpre5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
ximain0p cmain0b cmain0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
ximain0n cmain0b cmain0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
ximain1p cmain1b cmain1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
ximain1n cmain1b cmain1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
ximain2p cmain2b cmain2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
ximain2n cmain2b cmain2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
ximain3p cmain3b cmain3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
ximain3n cmain3b cmain3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
ximain4p cmain4b cmain4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
ximain4n cmain4b cmain4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
ximain5p cmain5b cmain5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
ximain5n cmain5b cmain5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xipost0p cpost0b cpost0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xipost0n cpost0b cpost0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xipost1p cpost1b cpost1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xipost1n cpost1b cpost1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xipost2p cpost2b cpost2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xipost2n cpost2b cpost2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xipost3p cpost3b cpost3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xipost3n cpost3b cpost3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xipost4p cpost4b cpost4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xipost4n cpost4b cpost4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xipost5p cpost5b cpost5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xipost5n cpost5b cpost5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xioff0p coff0b coff0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xioff0n coff0b coff0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xioff1p coff1b coff1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xioff1n coff1b coff1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xioff2p coff2b coff2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xioff2n coff2b coff2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xioff3p coff3b coff3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xioff3n coff3b coff3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xioff4p coff4b coff4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xioff4n coff4b coff4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xioff5p coff5b coff5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xioff5n coff5b coff5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* MAIN TAP
* Segment k is 2.5 x 2^k side units. From k = 1 it is built of whole side units, because the kit
* scales its corner threshold shift with 1/W and units of one width keep the 0.4 ratio at every
* corner. The LSB is one device 2.5 x wider, with two side resistors in series, five in parallel.
* A kit MIM capacitor across the sources of each segment cancels the output pole, so every tap
* is flat to 1 GHz with three samplers on the output.
xmain0p outn mainp sm0p vss sky130_fd_pr__nfet_01v8_lvt w=1.05 l=0.15 ad=0.305 as=0.305 pd=2.68 ps=2.68 mult=1 m=1   $ 7.5 uA a side, 7.1 uA/um as the side unit
xmain0n outp mainn sm0n vss sky130_fd_pr__nfet_01v8_lvt w=1.05 l=0.15 ad=0.305 as=0.305 pd=2.68 ps=2.68 mult=1 m=1
xrm0pa sm0p rm0p vss sky130_fd_pr__res_high_po w=0.35 l=12.6 mult=5 m=5   $ 2 x 13.5k / 5
xrm0pb rm0p tm0 vss sky130_fd_pr__res_high_po w=0.35 l=12.6 mult=5 m=5
xrm0na sm0n rm0n vss sky130_fd_pr__res_high_po w=0.35 l=12.6 mult=5 m=5
xrm0nb rm0n tm0 vss sky130_fd_pr__res_high_po w=0.35 l=12.6 mult=5 m=5
xcm0 sm0p sm0n sky130_fd_pr__cap_mim_m3_1 w=2.25 l=2.25 mult=1 m=1   $ 2.5 side units
xsm0 tm0 cmain0 im0 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.305 as=0.305 pd=2.68 ps=2.68 mult=1 m=1   $ 30 mV on at full current
xdm0 dm cmain0b im0 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.305 as=0.305 pd=2.68 ps=2.68 mult=1 m=1
xtm0 im0 ibias vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=3 m=3   $ 15 uA, 2.5 x the side LSB

xmain1p outn mainp sm1p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=5 m=5
xmain1n outp mainn sm1n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=5 m=5
xrm1p sm1p tm1 vss sky130_fd_pr__res_high_po w=0.35 l=12.6 mult=5 m=5
xrm1n sm1n tm1 vss sky130_fd_pr__res_high_po w=0.35 l=12.6 mult=5 m=5
xcm1 sm1p sm1n sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 mult=5 m=5
xsm1 tm1 cmain1 im1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=5 m=5
xdm1 dm cmain1b im1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=5 m=5
xtm1 im1 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=15 m=15

xmain2p outn mainp sm2p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=10 m=10
xmain2n outp mainn sm2n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=10 m=10
xrm2p sm2p tm2 vss sky130_fd_pr__res_high_po w=0.35 l=12.6 mult=10 m=10
xrm2n sm2n tm2 vss sky130_fd_pr__res_high_po w=0.35 l=12.6 mult=10 m=10
xcm2 sm2p sm2n sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 mult=10 m=10
xsm2 tm2 cmain2 im2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=10 m=10
xdm2 dm cmain2b im2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=10 m=10
xtm2 im2 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=30 m=30

xmain3p outn mainp sm3p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=20 m=20
xmain3n outp mainn sm3n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=20 m=20
xrm3p sm3p tm3 vss sky130_fd_pr__res_high_po w=0.35 l=12.6 mult=20 m=20
xrm3n sm3n tm3 vss sky130_fd_pr__res_high_po w=0.35 l=12.6 mult=20 m=20
xcm3 sm3p sm3n sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 mult=20 m=20
xsm3 tm3 cmain3 im3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=20 m=20
xdm3 dm cmain3b im3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=20 m=20
xtm3 im3 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=60 m=60

xmain4p outn mainp sm4p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=40 m=40
xmain4n outp mainn sm4n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=40 m=40
xrm4p sm4p tm4 vss sky130_fd_pr__res_high_po w=0.35 l=12.6 mult=40 m=40
xrm4n sm4n tm4 vss sky130_fd_pr__res_high_po w=0.35 l=12.6 mult=40 m=40
xcm4 sm4p sm4n sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 mult=40 m=40
xsm4 tm4 cmain4 im4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=40 m=40
xdm4 dm cmain4b im4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=40 m=40
xtm4 im4 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=120 m=120

xmain5p outn mainp sm5p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=80 m=80
xmain5n outp mainn sm5n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=80 m=80
xrm5p sm5p tm5 vss sky130_fd_pr__res_high_po w=0.35 l=12.6 mult=80 m=80
xrm5n sm5n tm5 vss sky130_fd_pr__res_high_po w=0.35 l=12.6 mult=80 m=80
xcm5 sm5p sm5n sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 mult=80 m=80
xsm5 tm5 cmain5 im5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=80 m=80
xdm5 dm cmain5b im5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=80 m=80
xtm5 im5 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=240 m=240

xdmp outp vbd dm vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=6 m=6   $ 470 uA at code 0, 16 uA/um, gm/ID 7.5 (tt table)
xdmn outn vbd dm vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=6 m=6

* PRE TAP
* Segment k is 2^k side units. Unused units flow through the dump pair, which splits them
* equally between the loads, so the load current is the same at every code.
xpre0p outp prep sr0p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=1 m=1   $ side unit, 3 uA a side, 7.1 uA/um, gm/ID 17 and ft 17 GHz (tt table)
xpre0n outn pren sr0n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=1 m=1
xrr0p sr0p tr0 vss sky130_fd_pr__res_high_po w=0.35 l=12.6 mult=1 m=1   $ 13.5k, about 0.4 of the unit's 2/gm + Rs
xrr0n sr0n tr0 vss sky130_fd_pr__res_high_po w=0.35 l=12.6 mult=1 m=1
xcr0 sr0p sr0n sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 mult=1 m=1   $ 4.9 fF across 27k puts the zero near 1.2 GHz, scaled with the load to stay on its pole
xsr0 tr0 cpre0 ir0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=1 m=1   $ 30 mV on
xdr0 dr cpre0b ir0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=1 m=1
xtr0 ir0 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=3 m=3   $ 6 uA from three 2 uA units, gm/ID 13 (tt table), 0.12 V vdsat

xpre1p outp prep sr1p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=2 m=2
xpre1n outn pren sr1n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=2 m=2
xrr1p sr1p tr1 vss sky130_fd_pr__res_high_po w=0.35 l=12.6 mult=2 m=2
xrr1n sr1n tr1 vss sky130_fd_pr__res_high_po w=0.35 l=12.6 mult=2 m=2
xcr1 sr1p sr1n sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 mult=2 m=2
xsr1 tr1 cpre1 ir1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=2 m=2
xdr1 dr cpre1b ir1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=2 m=2
xtr1 ir1 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=6 m=6

xpre2p outp prep sr2p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=4 m=4
xpre2n outn pren sr2n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=4 m=4
xrr2p sr2p tr2 vss sky130_fd_pr__res_high_po w=0.35 l=12.6 mult=4 m=4
xrr2n sr2n tr2 vss sky130_fd_pr__res_high_po w=0.35 l=12.6 mult=4 m=4
xcr2 sr2p sr2n sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 mult=4 m=4
xsr2 tr2 cpre2 ir2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=4 m=4
xdr2 dr cpre2b ir2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=4 m=4
xtr2 ir2 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=12 m=12

xpre3p outp prep sr3p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=8 m=8
xpre3n outn pren sr3n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=8 m=8
xrr3p sr3p tr3 vss sky130_fd_pr__res_high_po w=0.35 l=12.6 mult=8 m=8
xrr3n sr3n tr3 vss sky130_fd_pr__res_high_po w=0.35 l=12.6 mult=8 m=8
xcr3 sr3p sr3n sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 mult=8 m=8
xsr3 tr3 cpre3 ir3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=8 m=8
xdr3 dr cpre3b ir3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=8 m=8
xtr3 ir3 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=24 m=24

xpre4p outp prep sr4p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=16 m=16
xpre4n outn pren sr4n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=16 m=16
xrr4p sr4p tr4 vss sky130_fd_pr__res_high_po w=0.35 l=12.6 mult=16 m=16
xrr4n sr4n tr4 vss sky130_fd_pr__res_high_po w=0.35 l=12.6 mult=16 m=16
xcr4 sr4p sr4n sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 mult=16 m=16
xsr4 tr4 cpre4 ir4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=16 m=16
xdr4 dr cpre4b ir4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=16 m=16
xtr4 ir4 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=48 m=48

xpre5p outp prep sr5p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=32 m=32
xpre5n outn pren sr5n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=32 m=32
xrr5p sr5p tr5 vss sky130_fd_pr__res_high_po w=0.35 l=12.6 mult=32 m=32
xrr5n sr5n tr5 vss sky130_fd_pr__res_high_po w=0.35 l=12.6 mult=32 m=32
xcr5 sr5p sr5n sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 mult=32 m=32
xsr5 tr5 cpre5 ir5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=32 m=32
xdr5 dr cpre5b ir5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=32 m=32
xtr5 ir5 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=96 m=96

xdrp outp vbd dr vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=6 m=6   $ 190 uA at code 0, 16 uA/um, gm/ID 7.5 (tt table)
xdrn outn vbd dr vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=6 m=6

* POST TAP
xpost0p outp postp so0p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=1 m=1   $ as the pre tap, 7.1 uA/um, gm/ID 17 and ft 17 GHz (tt table)
xpost0n outn postn so0n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=1 m=1
xro0p so0p to0 vss sky130_fd_pr__res_high_po w=0.35 l=12.6 mult=1 m=1
xro0n so0n to0 vss sky130_fd_pr__res_high_po w=0.35 l=12.6 mult=1 m=1
xco0 so0p so0n sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 mult=1 m=1
xso0 to0 cpost0 io0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=1 m=1
xdo0 do cpost0b io0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=1 m=1
xto0 io0 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=3 m=3

xpost1p outp postp so1p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=2 m=2
xpost1n outn postn so1n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=2 m=2
xro1p so1p to1 vss sky130_fd_pr__res_high_po w=0.35 l=12.6 mult=2 m=2
xro1n so1n to1 vss sky130_fd_pr__res_high_po w=0.35 l=12.6 mult=2 m=2
xco1 so1p so1n sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 mult=2 m=2
xso1 to1 cpost1 io1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=2 m=2
xdo1 do cpost1b io1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=2 m=2
xto1 io1 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=6 m=6

xpost2p outp postp so2p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=4 m=4
xpost2n outn postn so2n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=4 m=4
xro2p so2p to2 vss sky130_fd_pr__res_high_po w=0.35 l=12.6 mult=4 m=4
xro2n so2n to2 vss sky130_fd_pr__res_high_po w=0.35 l=12.6 mult=4 m=4
xco2 so2p so2n sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 mult=4 m=4
xso2 to2 cpost2 io2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=4 m=4
xdo2 do cpost2b io2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=4 m=4
xto2 io2 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=12 m=12

xpost3p outp postp so3p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=8 m=8
xpost3n outn postn so3n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=8 m=8
xro3p so3p to3 vss sky130_fd_pr__res_high_po w=0.35 l=12.6 mult=8 m=8
xro3n so3n to3 vss sky130_fd_pr__res_high_po w=0.35 l=12.6 mult=8 m=8
xco3 so3p so3n sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 mult=8 m=8
xso3 to3 cpost3 io3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=8 m=8
xdo3 do cpost3b io3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=8 m=8
xto3 io3 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=24 m=24

xpost4p outp postp so4p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=16 m=16
xpost4n outn postn so4n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=16 m=16
xro4p so4p to4 vss sky130_fd_pr__res_high_po w=0.35 l=12.6 mult=16 m=16
xro4n so4n to4 vss sky130_fd_pr__res_high_po w=0.35 l=12.6 mult=16 m=16
xco4 so4p so4n sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 mult=16 m=16
xso4 to4 cpost4 io4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=16 m=16
xdo4 do cpost4b io4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=16 m=16
xto4 io4 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=48 m=48

xpost5p outp postp so5p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=32 m=32
xpost5n outn postn so5n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=32 m=32
xro5p so5p to5 vss sky130_fd_pr__res_high_po w=0.35 l=12.6 mult=32 m=32
xro5n so5n to5 vss sky130_fd_pr__res_high_po w=0.35 l=12.6 mult=32 m=32
xco5 so5p so5n sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 mult=32 m=32
xso5 to5 cpost5 io5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=32 m=32
xdo5 do cpost5b io5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=32 m=32
xto5 io5 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=96 m=96

xdop outp vbd do vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=6 m=6
xdon outn vbd do vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=6 m=6

* OFFSET DAC
* Two's complement code, coff5 the sign. Every unit sinks from one output or the other, so a code
* c gives (2c + 1) units of differential current and never changes the load current.
xfs0n outn coff0 if0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=1 m=1
xfs0p outp coff0b if0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=1 m=1
xft0 if0 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 mult=1 m=1   $ 1.6 uA unit, 1.3 mV a step, 2.4 um2 so the major carry stays under 2 mV
xfs1n outn coff1 if1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=2 m=2
xfs1p outp coff1b if1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=2 m=2
xft1 if1 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 mult=2 m=2
xfs2n outn coff2 if2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=4 m=4
xfs2p outp coff2b if2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=4 m=4
xft2 if2 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 mult=4 m=4
xfs3n outn coff3 if3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=8 m=8
xfs3p outp coff3b if3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=8 m=8
xft3 if3 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 mult=8 m=8
xfs4n outn coff4 if4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=16 m=16
xfs4p outp coff4b if4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=16 m=16
xft4 if4 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 mult=16 m=16
xfs5p outp coff5 if5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=32 m=32
xfs5n outn coff5b if5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=32 m=32
xft5 if5 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 mult=32 m=32
.ends
