* preamp small-signal gain, bandwidth, input capacitance and power
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
iref vdd ib 20u
vcal calsrc 0 0
rcal calsrc cal 1k
xvref vref vddl 0 vref_gen

* PAD
* 40 ohm driver against 60 ohm termination, 200 fF of pad and ESD, DQ held at its mid level.
vdq dqsrc 0 {0.7*vdd} ac 1
rdq dqsrc pad 24
cpad pad 0 200f
vpin pad dq 0
xdut dq vref outp outn ib cal vdd 0 preamp

* NEXT STAGE
* First cell of the main line and the pre tap of the combiner at full code, with the pre
* tap's wire along both sections.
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
op
let preamp_power_mw = -1000*v(vdd)*i(vdd)
print preamp_power_mw
ac dec 50 1e6 3e10

* GAIN AND BANDWIDTH
let gain = abs(v(outp)-v(outn))/abs(v(dq))
meas ac preamp_ac_gain find gain at=1e7
meas ac gain_1g find gain at=1e9
let limit = preamp_ac_gain/sqrt(2)
meas ac bw when gain=limit fall=last
let preamp_bw_ghz = bw/1e9
let preamp_peaking_db = db(vecmax(gain)/preamp_ac_gain)
let preamp_gain_1g_db = db(gain_1g/preamp_ac_gain)

* PIN CAPACITANCE
* Charge taken by the preamp pin at 1 GHz, apart from the pad's own 200 fF.
let susceptance = imag(i(vpin)/v(dq))
meas ac b_1g find susceptance at=1e9
let preamp_cin_ff = abs(b_1g)/(2*pi*1e9)*1e15

print preamp_ac_gain preamp_bw_ghz preamp_peaking_db preamp_gain_1g_db preamp_cin_ff
.endc
.end
