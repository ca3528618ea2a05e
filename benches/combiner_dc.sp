Combiner DC: tap gain per code, linearity, output common mode and offset DAC

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vdds vdds 0 {vdd}   $ samplers, kept out of the power figure
ibias vdd ibias 20u

* INPUT COMMON MODE
vcm cm 0 {vdd-0.4}

* TAP STIMULUS
* Each tap has its own floating differential source, centred on cm by 1 Meg resistors.
vdmain dmainp dmainn dc 0
rdmain1 dmainp cm 1meg
rdmain2 dmainn cm 1meg
vdpre dprep dpren dc 0
rdpre1 dprep cm 1meg
rdpre2 dpren cm 1meg
vdpost dpostp dpostn dc 0
rdpost1 dpostp cm 1meg
rdpost2 dpostn cm 1meg
rsmainp dmainp mainp 500   $ section output resistance
rsmainn dmainn mainn 500
rsprep dprep prep 500
rspren dpren pren 500
rspostp dpostp postp 500
rspostn dpostn postn 500

* CODES
vcmain0 cmain0 0 dc 0
vcmain1 cmain1 0 dc 0
vcmain2 cmain2 0 dc 0
vcmain3 cmain3 0 dc 0
vcmain4 cmain4 0 dc 0
vcmain5 cmain5 0 dc 0
vcpre0 cpre0 0 dc 0
vcpre1 cpre1 0 dc 0
vcpre2 cpre2 0 dc 0
vcpre3 cpre3 0 dc 0
vcpre4 cpre4 0 dc 0
vcpre5 cpre5 0 dc 0
vcpost0 cpost0 0 dc 0
vcpost1 cpost1 0 dc 0
vcpost2 cpost2 0 dc 0
vcpost3 cpost3 0 dc 0
vcpost4 cpost4 0 dc 0
vcpost5 cpost5 0 dc 0
vcoff0 coff0 0 dc 0
vcoff1 coff1 0 dc 0
vcoff2 coff2 0 dc 0
vcoff3 coff3 0 dc 0
vcoff4 coff4 0 dc 0
vcoff5 coff5 0 dc 0

* DUT AND ITS LOAD
* Three samplers held in reset, and the swing reference's 200k sense resistors copied here.
xdut prep pren mainp mainn postp postn
+ cpre0 cpre1 cpre2 cpre3 cpre4 cpre5 cmain0 cmain1 cmain2 cmain3 cmain4 cmain5
+ cpost0 cpost1 cpost2 cpost3 cpost4 cpost5 coff0 coff1 coff2 coff3 coff4 coff5
+ outp outn ibias vdd 0 combiner
xsensep outp sense 0 sky130_fd_pr__res_xhigh_po w=0.35 l=28 mult=1 m=1
xsensen outn sense 0 sky130_fd_pr__res_xhigh_po w=0.35 l=28 mult=1 m=1
xeven outp outn cm cm 0 qe qeb vdds 0 sampler
xodd outp outn cm cm 0 qo qob vdds 0 sampler
xerror outp outn cm cm 0 qx qxb vdds 0 sampler
cw_outp outp 0 12f   $ wire to the samplers
cw_outn outn 0 12f   $ wire

.control
set delta = 0.01
set delta2 = 0.02
op
let vddv = v(vdd)
let cml = vddv - 0.55
let cmn = vddv - 0.4
let cmh = vddv - 0.25
set vddv = $&vddv
set cml = $&cml
set cmn = $&cmn
set cmh = $&cmh
setplot const

* GAIN AND COMMON MODE OVER EVERY CODE OF EACH TAP
* One tap at a time, the other two at code 0. Index t*64 + code, t = 0 main, 1 pre, 2 post.
let gall = vector(192)
let cmall = vector(192)
let t = 0
foreach tap main pre post
  let c = 0
  while c < 64
    let k = 0
    while k < 6
      let bit = $vddv*(floor(c/2^k) - 2*floor(c/2^(k+1)))
      alter vc{$tap}$&k dc = $&bit
      let k = k + 1
    end
    dc vd{$tap} -$delta $delta $delta2
    let vd = v(outp)-v(outn)
    let cm = (v(outp)+v(outn))/2
    set pl = $curplot
    setplot const
    let gall[t*64+c] = ({$pl}.vd[1] - {$pl}.vd[0])/(2*$delta)
    let cmall[t*64+c] = ({$pl}.cm[1] + {$pl}.cm[0])/2
    destroy $pl
    let c = c + 1
  end
  let k = 0
  while k < 6
    alter vc{$tap}$&k dc = 0
    let k = k + 1
  end
  let t = t + 1
end

* MAIN GAIN AT THE ENDS OF THE INPUT COMMON-MODE RANGE
let k = 0
while k < 6
  alter vcmain$&k dc = $vddv
  let k = k + 1
end
alter vcm dc = $cml
dc vdmain -$delta $delta $delta
let vd = v(outp)-v(outn)
set pl = $curplot
setplot const
let gain_main_cm_low = ({$pl}.vd[2] - {$pl}.vd[0])/(2*$delta)
alter vcm dc = $cmh
dc vdmain -$delta $delta $delta
let vd = v(outp)-v(outn)
set pl = $curplot
setplot const
let gain_main_cm_high = ({$pl}.vd[2] - {$pl}.vd[0])/(2*$delta)

* LONE-BIT LINEARITY AT THREE INPUT COMMON MODES
* Every code at 63 and the side taps driven in antiphase to the main tap, so all three taps add.
* The error is taken from a straight line at the small-signal slope, in per cent of 400 mV,
* at fractions of the input that gives 400 mV on that line.
foreach tap pre post
  let k = 0
  while k < 6
    alter vc{$tap}$&k dc = $vddv
    let k = k + 1
  end
end
let errmax = 0
foreach level $cml $cmn $cmh
  alter vcm dc = $level
  let vin = vector(10)
  let vout = vector(10)
  let n = 0
  foreach frac -0.01 0.01 0.25 -0.25 0.5 -0.5 0.75 -0.75 1 -1
    if n < 2
      let x = $frac
    else
      let x = $frac*0.4/g0
    end
    let xm = -x
    alter vdmain dc = $&x
    alter vdpre dc = $&xm
    alter vdpost dc = $&xm
    op
    let vd = v(outp)-v(outn)
    set pl = $curplot
    setplot const
    let vin[n] = x
    let vout[n] = {$pl}.vd
    destroy $pl
    if n = 1
      let g0 = (vout[1] - vout[0])/(vin[1] - vin[0])
      let v0 = (vout[1] + vout[0])/2
    end
    let n = n + 1
  end
  let err = vecmax(abs(vout - v0 - g0*vin))
  let errmax = max(errmax, err)
  if $level = $cmn
    let gain_lone_bit = g0
  end
end
let lin_error_pct = 100*errmax/0.4
alter vdmain dc = 0
alter vdpre dc = 0
alter vdpost dc = 0
alter vcm dc = $cmn

* OFFSET DAC WITH EVERY TAP AT 63
let voff = vector(64)
let c = 0
while c < 64
  let k = 0
  while k < 6
    let bit = $vddv*(floor(c/2^k) - 2*floor(c/2^(k+1)))
    alter vcoff$&k dc = $&bit
    let k = k + 1
  end
  op
  let vd = v(outp)-v(outn)
  set pl = $curplot
  setplot const
  let voff[c] = 1000*{$pl}.vd
  destroy $pl
  let c = c + 1
end
let k = 0
while k < 6
  alter vcoff$&k dc = 0
  let k = k + 1
end

* INPUT CAPACITANCE AT 1 GHZ, CODES 0 AND 63
* Per side, from the current in the 500 ohm source resistor, as the driving section sees it.
setplot const
let cin = vector(4)
let n = 0
foreach tap main pre
  alter vd{$tap} ac = 1
  foreach level 0 $vddv
    let k = 0
    while k < 6
      alter vc{$tap}$&k dc = $level
      let k = k + 1
    end
    ac lin 1 1e9 1e9
    let y = (v(d{$tap}p) - v({$tap}p))/500/v({$tap}p)
    set pl = $curplot
    setplot const
    let cin[n] = 1e15*imag({$pl}.y)/(2*pi*1e9)
    destroy $pl
    let n = n + 1
  end
  alter vd{$tap} ac = 0
end

* MAIN TAP RESPONSE AT 1 GHZ, EVERY CODE 63
* From the gates, so the source resistance and the input capacitance stay out of it.
alter vdmain ac = 1
ac dec 1 1e6 1e9
let hm = (v(outp)-v(outn))/(v(mainp)-v(mainn))
set pl = $curplot
setplot const
let main_1ghz_db = 20*log10(abs({$pl}.hm[3])/abs({$pl}.hm[0]))
alter vdmain ac = 0

* POWER AT EVERY CODE 63
op
let ptot = -v(vdd)*i(vdd)
set pl = $curplot
setplot const
let power_mw = 1000*{$pl}.ptot

* FIGURES
let gmain = gall[0,63]
let gpre = gall[64,127]
let gpost = gall[128,191]
let gain_main = gmain[63]
let gain_pre = abs(gpre[63])
let gain_post = abs(gpost[63])
let pre_ratio = gain_pre/gain_main
let post_ratio = gain_post/gain_main
let tap_signs_ok = (gmain[63] gt 0) and (gpre[63] lt 0) and (gpost[63] lt 0)

let code = vector(64)
let lsbm = (gmain[63]-gmain[0])/63
let inlm = (gmain - gmain[0] - code*lsbm)/lsbm
let dnlm = (gmain[1,63] - gmain[0,62])/lsbm - 1
let lsbr = (gpre[63]-gpre[0])/63
let inlr = (gpre - gpre[0] - code*lsbr)/lsbr
let dnlr = (gpre[1,63] - gpre[0,62])/lsbr - 1
let lsbo = (gpost[63]-gpost[0])/63
let inlo = (gpost - gpost[0] - code*lsbo)/lsbo
let dnlo = (gpost[1,63] - gpost[0,62])/lsbo - 1
let main_inl_lsb = vecmax(abs(inlm))
let main_dnl_lsb = vecmax(abs(dnlm))
let side_inl_lsb = max(vecmax(abs(inlr)), vecmax(abs(inlo)))
let side_dnl_lsb = max(vecmax(abs(dnlr)), vecmax(abs(dnlo)))

let cm_out_v = cmall[63]
let cm_drop_v = $vddv - cm_out_v
let cm_spread_mv = 1000*(vecmax(cmall) - vecmin(cmall))

* Codes 32 to 63 are -32 to -1 in two's complement.
let neg = voff[32,63]
let pos = voff[0,31]
let stepn = neg[1,31] - neg[0,30]
let stepp = pos[1,31] - pos[0,30]
let stepz = pos[0] - neg[31]
let off_neg_mv = neg[0]
let off_pos_mv = pos[31]
let off_zero_mv = pos[0]
let off_step_max_mv = max(max(vecmax(stepn), vecmax(stepp)), stepz)
let off_step_min_mv = min(min(vecmin(stepn), vecmin(stepp)), stepz)

echo "gain_main = $&gain_main"
echo "gain_pre = $&gain_pre"
echo "gain_post = $&gain_post"
echo "pre_ratio = $&pre_ratio"
echo "post_ratio = $&post_ratio"
echo "tap_signs_ok = $&tap_signs_ok"
echo "main_inl_lsb = $&main_inl_lsb"
echo "main_dnl_lsb = $&main_dnl_lsb"
echo "side_inl_lsb = $&side_inl_lsb"
echo "side_dnl_lsb = $&side_dnl_lsb"
echo "gain_main_cm_low = $&gain_main_cm_low"
echo "gain_main_cm_high = $&gain_main_cm_high"
echo "gain_lone_bit = $&gain_lone_bit"
echo "lin_error_pct = $&lin_error_pct"
echo "cm_out_v = $&cm_out_v"
echo "cm_drop_v = $&cm_drop_v"
echo "cm_spread_mv = $&cm_spread_mv"
echo "off_neg_mv = $&off_neg_mv"
echo "off_pos_mv = $&off_pos_mv"
echo "off_zero_mv = $&off_zero_mv"
echo "off_step_max_mv = $&off_step_max_mv"
echo "off_step_min_mv = $&off_step_min_mv"
echo "power_mw = $&power_mw"
echo "main_1ghz_db = $&main_1ghz_db"
let cin_main63_ff = cin[0]
let cin_main0_ff = cin[1]
let cin_side63_ff = cin[2]
let cin_side0_ff = cin[3]
echo "cin_main63_ff = $&cin_main63_ff"
echo "cin_main0_ff = $&cin_main0_ff"
echo "cin_side63_ff = $&cin_side63_ff"
echo "cin_side0_ff = $&cin_side0_ff"
.endc
.end
