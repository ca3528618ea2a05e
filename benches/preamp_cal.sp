* preamp offset calibration mode against an idle and a moving DQ
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
iref vdd ib 20u
xvref vref vddl 0 vref_gen

* CONTROLS
* Cal is asserted for the first 40 ns. DQ idles high, drops to its low level at 20 ns
* while cal is still asserted, and returns high at 60 ns in normal mode.
vcal calsrc 0 PWL(0 {vdd} 40n {vdd} 40.05n 0)
rcal calsrc cal 1k
vdq dqsrc 0 PWL(0 {vdd} 20n {vdd} 20.08n {0.4*vdd} 60n {0.4*vdd} 60.08n {vdd})
rdq dqsrc pad 24
cpad pad 0 200f
xdut pad vref outp outn ib cal vdd 0 preamp

* NEXT STAGE
ibl vddl ibl 20u
xbias nbl ibl vddl 0 cgm_bias
vvctrl vctrl 0 0.9
xcell outp outn cellp celln vctrl nbl vddl 0 delay_cell
cw_outp outp 0 30f  $ wire
cw_outn outn 0 30f  $ wire
icb vddl cbias 20u
vtapcm tapcm 0 {vdd-0.4}
rmainp tapcm mainp 10k
rmainn tapcm mainn 10k
rpostp tapcm postp 10k
rpostn tapcm postn 10k
xcomb outp outn mainp mainn postp postn
+ vddl vddl vddl vddl vddl vddl 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ combp combn cbias vddl 0 combiner

* The varactor model can overflow a cosh in the operating-point search at ss_cold unless
* the cell outputs start near their common mode.
.nodeset v(cellp)={vdd-0.4} v(celln)={vdd-0.4}

.control
tran 10p 80n
let vod = v(outp)-v(outn)

* CAL MODE
meas tran cal_high find vod at=19n
meas tran cal_low find vod at=39n
let cal_leak_mv = 1000*abs(cal_high-cal_low)
let cal_out_mv = 1000*cal_high

* NORMAL MODE
* Gain from the two DQ levels after release, and the time for the output to settle within
* 2 % of that swing at its low level.
meas tran norm_low find vod at=59n
meas tran norm_high find vod at=79n
meas tran dq_low find v(pad) at=59n
meas tran dq_high find v(pad) at=79n
let cal_restored_gain = (norm_high-norm_low)/(dq_high-dq_low)
let band = 0.02*abs(norm_high-norm_low)
let settle = abs(vod-norm_low)
meas tran settled when settle=band fall=last from=40n to=59n
let cal_release_ns = (settled-40n)*1e9

print cal_leak_mv cal_out_mv cal_restored_gain cal_release_ns
.endc
.end
