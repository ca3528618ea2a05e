* sampler resolution at 2 mV and aperture delay

* SUPPLIES
vdd vdd 0 {vdd}
vdut vdddut 0 {vdd}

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

* DATA
* -2, +2 and -2 mV at the first three edges, each set in the precharge phase, then a
* 50 mV step with 60 ps edges that the aperture search slides across the fifth edge.
.param step_at=4.8n
vip datap 0 PWL(0 {vcm-0.001} 1.2n {vcm-0.001} 1.21n {vcm+0.001} 2.2n {vcm+0.001} 2.21n {vcm-0.001}
+ 3.2n {vcm-0.001} 3.21n {vcm-0.0125} {step_at-30p} {vcm-0.0125} {step_at+30p} {vcm+0.0125})
vin datan 0 PWL(0 {vcm+0.001} 1.2n {vcm+0.001} 1.21n {vcm-0.001} 2.2n {vcm-0.001} 2.21n {vcm+0.001}
+ 3.2n {vcm+0.001} 3.21n {vcm+0.0125} {step_at-30p} {vcm+0.0125} {step_at+30p} {vcm-0.0125})
vth thref 0 {vcm}
rip datap inp 520
rin datan inn 520
rth thref refcm 445
* Combiner output node: drains of its three transconductors and the wire to three samplers
csrcp inp 0 40f
csrcn inn 0 40f

* DEVICE UNDER TEST AND ITS LOADS
xdut inp inn refcm refcm ck q qb vdddut 0 sampler
xodd inp inn refcm refcm ckb oddq oddqb vdd 0 sampler
xdeser q ckb 0 0 w0 w1 w2 w3 vdd 0 deser4

.control
* Loop variables live in the const plot so that they survive each reset.
let half = 0
let edge = 0
let early = 0
let late = 0
let tread = 0
let middle = 0
let count = 0
let ones = 0
let zeros = 0

* RESOLUTION
* Each 2 mV decision must reach q within the half period.
tran 5p 5.8n
let half = 0.5*v(vdd)[0]
meas tran tedge2 when v(ck)=$&half rise=2
meas tran tedge3 when v(ck)=$&half rise=3
meas tran tedge5 when v(ck)=$&half rise=5
meas tran tqrise when v(q)=$&half rise=1 from=$&tedge2
meas tran tqfall when v(q)=$&half fall=1 from=$&tedge3
let resolve_ps = 1e12*max(tqrise - tedge2, tqfall - tedge3)
let resolve_ok = 0
if resolve_ps < 500
  let resolve_ok = 1
end
print resolve_ok resolve_ps

* POWER
* Supply of the sampler alone over the three 2 mV decisions, the slowest and costliest case
meas tran idut avg i(vdut) from=1n to=4n
let sampler_power_mw = -1e3*idut*v(vdd)[0]
print sampler_power_mw

* APERTURE
* Binary search for the step time that splits the decision at the fifth edge, with both
* outcomes required so that a search pinned at one end prints nothing.
let edge = tedge5
let early = edge - 200e-12
let late = edge + 200e-12
let tread = edge + 600e-12
while count < 9
  let middle = (early + late)/2
  alterparam step_at = $&middle
  reset
  tran 5p 5.8n
  meas tran decision find v(q) at=$&tread
  if decision > half
    let early = middle
    let ones = ones + 1
  else
    let late = middle
    let zeros = zeros + 1
  end
  let count = count + 1
end
if ones > 0
  if zeros > 0
    let aperture_ps = 1e12*((early + late)/2 - edge)
    print aperture_ps
  end
end
.endc
.end
