* slicer input offset, binary search on one data sampler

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
* The cells stand in for clock-section cells, so they carry its 5 fF output wire estimates.
cw_a1 a1 0 5f  $ wire
cw_b1 b1 0 5f
cw_a2 a2 0 5f
cw_b2 b2 0 5f
xbuf a2 b2 ck ckb nbias vdd 0 clock_buffer
* The varactor model overflows in the first Newton steps from zero, so the CML nodes start at
* their common mode.
.nodeset v(crxp)={vdd-0.4} v(crxn)={vdd-0.4} v(a1)={vdd-0.33} v(b1)={vdd-0.33} v(a2)={vdd-0.33} v(b2)={vdd-0.33}

* DATA AND THRESHOLD
* The data pair comes through the combiner's 520 ohm load, the threshold pair through 445 ohm at refcm.
.param vos=0
vip datap 0 {vcm+vos/2}
vin datan 0 {vcm-vos/2}
vth thref 0 {vcm}
rip datap inp 520
rin datan inn 520
rth thref refcm 445
* Combiner output node: drains of its three transconductors and the wire to three samplers
csrcp inp 0 40f
csrcn inn 0 40f

* DEVICE UNDER TEST AND ITS LOADS
xdut inp inn refcm refcm ck q qb vdd 0 sampler
xodd inp inn refcm refcm ckb oddq oddqb vdd 0 sampler
xdeser q ckb 0 0 w0 w1 w2 w3 vdd 0 deser4

* SEARCH
* Seven halvings of 128 mV leave 1 mV. The decision read is that of the second CK edge (1.77 ns at
* tt), which keeps 20 samples cheap. The first edge is not used because the clock path is still
* starting then.
.control
let low = -0.064
let high = 0.064
let step = 0
while step < 7
  let middle = (low + high)/2
  alterparam vos = $&middle
  reset
  tran 5p 2.5n
  meas tran decision find v(q) at=2.45n
  let half = 0.5*v(vdd)[0]
  if decision > half
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let offset_mv = 500*(low + high)
print offset_mv
.endc
.end
