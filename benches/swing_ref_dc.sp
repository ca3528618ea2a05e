Swing reference: Vsw over code, common-mode tracking and loop step response

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 20u

* SENSED COMMON MODE
* The combiner output is a 520 ohm source, so the sensed pair is driven through that resistance.
vcms cms 0 {vdd-0.45}
vstep stp cms dc 0 pulse(0 0 1n 100p 100p 1 2)
rsensep stp sensep 520
rsensen stp sensen 520

* CODES
vcsw0 csw0 0 dc 0
vcsw1 csw1 0 dc 0
vcsw2 csw2 0 dc 0
vcsw3 csw3 0 dc 0
vcsw4 csw4 0 dc 0
vcsw5 csw5 0 dc 0

* DUT AND ITS LOAD
* The error sampler threshold pair loads refp and refn, the data samplers load refcm.
xdut csw0 csw1 csw2 csw3 csw4 csw5 sensep sensen refp refn refcm ibias vdd 0 swing_ref
cthp refp 0 15f   $ sampler input estimate
cthn refn 0 15f
cthcm refcm 0 30f

.control
op
let vddv = v(vdd)
let cml = vddv - 0.6
let cmn = vddv - 0.45
let cmh = vddv - 0.3
set vddv = $&vddv
set cml = $&cml
set cmn = $&cmn
set cmh = $&cmh
setplot const

* VSW OVER EVERY CODE AT NOMINAL COMMON MODE
let vsw = vector(64)
let cmref = vector(64)
let c = 0
while c < 64
  let k = 0
  while k < 6
    let bit = $vddv*(floor(c/2^k) - 2*floor(c/2^(k+1)))
    alter vcsw$&k dc = $&bit
    let k = k + 1
  end
  op
  let vd = v(refp)-v(refn)
  let cm = (v(refp)+v(refn))/2
  set pl = $curplot
  setplot const
  let vsw[c] = 1000*{$pl}.vd
  let cmref[c] = {$pl}.cm
  destroy $pl
  let c = c + 1
end

* COMMON-MODE TRACKING AT CODES 0 AND 63 OVER THE CML RANGE
let trackerr = 0
let refcmerr = 0
foreach code 0 63
  let k = 0
  while k < 6
    let bit = $vddv*(floor($code/2^k) - 2*floor($code/2^(k+1)))
    alter vcsw$&k dc = $&bit
    let k = k + 1
  end
  foreach level $cml $cmn $cmh
    alter vcms dc = $level
    op
    let cm = (v(refp)+v(refn))/2
    let cmx = v(refcm)
    set pl = $curplot
    setplot const
    let trackerr = max(trackerr, abs({$pl}.cm - $level))
    let refcmerr = max(refcmerr, abs({$pl}.cmx - $level))
    destroy $pl
  end
end
alter vcms dc = $cmn

* LOOP STEP RESPONSE
* A 50 mV step of the sensed common mode at code 63. Settling is to 1 mV, 2 % of the step.
alter vstep pulse = [ 0 0.05 1n 100p 100p 1 2 ]
tran 50p 200n
let cm = (v(refp)+v(refn))/2
let vdt = v(refp)-v(refn)
let before = (time ge 0.5n) and (time le 1n)
let after = time ge 180n
let cmstart = mean(cm*before)/mean(before)
let cmend = mean(cm*after)/mean(after)
let cmpeak = vecmax(cm)
let late = abs(cm - cmend) gt 1m
let cmsettle = vecmax(time*late)
let vswmin = vecmin(vdt*(time ge 1n) + 1*(time lt 1n))
let vswmax = vecmax(vdt*(time ge 1n))
set pl = $curplot

* POWER AT CODE 63
op
let ptot = -v(vdd)*i(vdd)
set plp = $curplot

* FIGURES
setplot const
let code = vector(64)
let lsb = (vsw[63]-vsw[0])/63
let inl = (vsw - vsw[0] - code*lsb)/lsb
let dnl = (vsw[1,63] - vsw[0,62])/lsb - 1
let vsw_max_mv = vsw[63]
let vsw_zero_mv = vsw[0]
let vsw_lsb_mv = lsb
let vsw_inl_lsb = vecmax(abs(inl))
let vsw_dnl_lsb = vecmax(abs(dnl))
let cm_code_spread_mv = 1000*(vecmax(cmref) - vecmin(cmref))
let cm_track_mv = 1000*trackerr
let refcm_track_mv = 1000*refcmerr
let step_overshoot_pct = 100*({$pl}.cmpeak - {$pl}.cmend)/({$pl}.cmend - {$pl}.cmstart)
let step_settle_ns = 1e9*({$pl}.cmsettle - 1n)
let step_vsw_dip_mv = 1000*({$pl}.vswmax - {$pl}.vswmin)
let power_mw = 1000*{$plp}.ptot

echo "vsw_max_mv = $&vsw_max_mv"
echo "vsw_zero_mv = $&vsw_zero_mv"
echo "vsw_lsb_mv = $&vsw_lsb_mv"
echo "vsw_inl_lsb = $&vsw_inl_lsb"
echo "vsw_dnl_lsb = $&vsw_dnl_lsb"
echo "cm_code_spread_mv = $&cm_code_spread_mv"
echo "cm_track_mv = $&cm_track_mv"
echo "refcm_track_mv = $&refcm_track_mv"
echo "step_overshoot_pct = $&step_overshoot_pct"
echo "step_settle_ns = $&step_settle_ns"
echo "step_vsw_dip_mv = $&step_vsw_dip_mv"
echo "power_mw = $&power_mw"
.endc
.end
