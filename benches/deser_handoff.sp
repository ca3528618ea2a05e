* deserialiser hand-off margins and words, one bench phase for every corner

* SUPPLIES
vdd vdd 0 {vdd}

* The combiner's output common mode falls with the supply, from vdd - 0.40 at ff_cold to
* vdd - 0.55 at ss_hot. Both slow corners take the low end.
.param vcm={vdd - 0.40 - (1.89 - vdd)*0.15/0.18}

* CLOCK PATH
* WCK comes from the bench driver through 40 ohm onto the pad's 200 fF, then the clock receiver and
* two delay cells, whose output stands in for the phase trim's (same load and swing). Vctrl is
* held near the loop's lock at tt, and the two 20 uA references are ideal bias sources.
.param vctrl_hold=1.23 wck_at=0.33n
vctrl vctrl 0 {vctrl_hold}
ibias_dly vdd ibias_dly 20u
ibias_crx vdd ibias_crx 20u
xbias nbias ibias_dly vdd 0 cgm_bias
vwckt wckt_src 0 PULSE(0 {vdd} {wck_at} 80p 80p 420p 1n)
vwckc wckc_src 0 PULSE({vdd} 0 {wck_at} 80p 80p 420p 1n)
rwckt wckt_src wckp 40
rwckc wckc_src wckn 40
cwck_pad_p wckp 0 200f
cwck_pad_n wckn 0 200f
xcrx wckp wckn crxp crxn ibias_crx vdd 0 clock_rx
xcell1 crxp crxn a1 b1 vctrl nbias vdd 0 delay_cell
xcell2 a1 b1 a2 b2 vctrl nbias vdd 0 delay_cell
xbuf a2 b2 ck ckb nbias vdd 0 clock_buffer
* The varactor model overflows in the first Newton steps from zero, so the CML nodes start at
* their common mode.
.nodeset v(crxp)={vdd-0.4} v(crxn)={vdd-0.4} v(a1)={vdd-0.33} v(b1)={vdd-0.33} v(a2)={vdd-0.33} v(b2)={vdd-0.33}

* DIVIDED CLOCKS
* One phase for every corner: ck250 rises 1.3 ns after a falling crossing of the forwarded clock.
vw250 w250 0 PULSE({vdd} 0 1.75n 50p 50p 1.95n 4n)
vw500 w500 0 PULSE({vdd} 0 1.75n 50p 50p 0.95n 2n)
xi250p ck250 w250 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi250n ck250 w250 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi500p ck500 w500 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi500n ck500 w500 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DATA
* First 80 bits of PRBS7 (seed 0x7F) at 2 Gb/s, 100 mVppd with 60 ps edges, bit centres on the
* sampling edges at tt, through the combiner's 520 ohm load
.param dhi={vcm+0.025} dlo={vcm-0.025}
vip datap 0 PWL(
+ 0p {dhi} 3490p {dhi} 3550p {dlo} 6490p {dlo} 6550p {dhi} 6990p {dhi} 7050p {dlo} 9490p {dlo}
+ 9550p {dhi} 10490p {dhi} 10550p {dlo} 12490p {dlo} 12550p {dhi} 12990p {dhi} 13050p {dlo} 13490p {dlo}
+ 13550p {dhi} 13990p {dhi} 14050p {dlo} 15490p {dlo} 15550p {dhi} 17490p {dhi} 17550p {dlo} 18490p {dlo}
+ 18550p {dhi} 18990p {dhi} 19050p {dlo} 20490p {dlo} 20550p {dhi} 20990p {dhi} 21050p {dlo} 21490p {dlo}
+ 21550p {dhi} 22490p {dhi} 22550p {dlo} 23490p {dlo} 23550p {dhi} 24990p {dhi} 25050p {dlo} 25490p {dlo}
+ 25550p {dhi} 25990p {dhi} 26050p {dlo} 26490p {dlo} 26550p {dhi} 26990p {dhi} 27050p {dlo} 27990p {dlo}
+ 28050p {dhi} 30490p {dhi} 30550p {dlo} 30990p {dlo} 31050p {dhi} 31490p {dhi} 31550p {dlo} 33490p {dlo}
+ 33550p {dhi} 34990p {dhi} 35050p {dlo} 36490p {dlo} 36550p {dhi} 36990p {dhi} 37050p {dlo} 37990p {dlo}
+ 38050p {dhi} 38490p {dhi} 38550p {dlo} 39490p {dlo} 39550p {dhi} 40020p {dhi})
vin datan 0 PWL(
+ 0p {dlo} 3490p {dlo} 3550p {dhi} 6490p {dhi} 6550p {dlo} 6990p {dlo} 7050p {dhi} 9490p {dhi}
+ 9550p {dlo} 10490p {dlo} 10550p {dhi} 12490p {dhi} 12550p {dlo} 12990p {dlo} 13050p {dhi} 13490p {dhi}
+ 13550p {dlo} 13990p {dlo} 14050p {dhi} 15490p {dhi} 15550p {dlo} 17490p {dlo} 17550p {dhi} 18490p {dhi}
+ 18550p {dlo} 18990p {dlo} 19050p {dhi} 20490p {dhi} 20550p {dlo} 20990p {dlo} 21050p {dhi} 21490p {dhi}
+ 21550p {dlo} 22490p {dlo} 22550p {dhi} 23490p {dhi} 23550p {dlo} 24990p {dlo} 25050p {dhi} 25490p {dhi}
+ 25550p {dlo} 25990p {dlo} 26050p {dhi} 26490p {dhi} 26550p {dlo} 26990p {dlo} 27050p {dhi} 27990p {dhi}
+ 28050p {dlo} 30490p {dlo} 30550p {dhi} 30990p {dhi} 31050p {dlo} 31490p {dlo} 31550p {dhi} 33490p {dhi}
+ 33550p {dlo} 34990p {dlo} 35050p {dhi} 36490p {dhi} 36550p {dlo} 36990p {dlo} 37050p {dhi} 37990p {dhi}
+ 38050p {dlo} 38490p {dlo} 38550p {dhi} 39490p {dhi} 39550p {dlo} 40020p {dlo})
vrefcm thref 0 {vcm}
vrefp swp 0 {vcm+0.01}
vrefn swn 0 {vcm-0.01}
rip datap inp 520
rin datan inn 520
rth thref refcm 445
* Combiner output node: drains of its three transconductors and the wire to three samplers
csrcp inp 0 40f
csrcn inn 0 40f
rsw1 swp refp 445
rsw2 swn refn 445

* RECEIVE BIT BACK END
xeven inp inn refcm refcm ck qe qeb vdd 0 sampler
xodd inp inn refcm refcm ckb qo qob vdd 0 sampler
xerror inp inn refp refn ck qx qxb vdd 0 sampler
xretime qo ck qor vdd 0 retime_latch
xdeven qe ckb ck500 ck250 ev0 ev1 ev2 ev3 vdd 0 deser4
xdodd qor ckb ck500 ck250 od0 od1 od2 od3 vdd 0 deser4
xderror qx ckb ck500 ck250 er0 er1 er2 er3 vdd 0 deser4

.control
set wr_singlescale
set wr_vecnames
tran 5p 40.5n
wrdata handoff.txt v(vdd) v(inp) v(inn) v(ck) v(ckb)
+ v(xdeven.wordclk) v(xdeven.bitclk) v(xdeven.sh0) v(xdeven.sh1) v(xdeven.sh2) v(xdeven.sh3) v(ev0) v(ev1) v(ev2) v(ev3)
+ v(xdodd.wordclk) v(xdodd.bitclk) v(xdodd.sh0) v(xdodd.sh1) v(xdodd.sh2) v(xdodd.sh3) v(od0) v(od1) v(od2) v(od3)
+ v(xderror.wordclk) v(xderror.bitclk) v(xderror.sh0) v(xderror.sh1) v(xderror.sh2) v(xderror.sh3) v(er0) v(er1) v(er2) v(er3)
.endc
.end
