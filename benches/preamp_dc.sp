* preamp DC transfer over the read levels
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
iref vdd ib 20u
vcal calsrc 0 0
rcal calsrc cal 1k
xvref vref vddl 0 vref_gen

* DQ through the pad's source resistance, 60 ohm termination against the 40 ohm driver
vdq dqsrc 0 1.26
rdq dqsrc dq 24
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
save all @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xm4.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm4.msky130_fd_pr__nfet_01v8[vdsat]
dc vdq 0.62 1.89 0.01

* BEST STRAIGHT LINE
* The pad voltage, not the source, is the abscissa, because the divider draws up to 40 uA.
let x = v(dq)-v(vref)
let y = v(outp)-v(outn)
let mx = mean(x)
let my = mean(y)
let slope = (mean(x*y)-mx*my)/(mean(x*x)-mx*mx)
let deviation = y-(my+slope*(x-mx))
let preamp_gain = slope
let preamp_nonlin_pct = 100*vecmax(abs(deviation))/(vecmax(y)-vecmin(y))

* FIRST CELL
* The same fit on the first cell's output shows how far the preamp's full swing drives the line
* into compression.
let yc = v(cellp)-v(celln)
let myc = mean(yc)
let slopec = (mean(x*yc)-mx*myc)/(mean(x*x)-mx*mx)
let deviationc = yc-(myc+slopec*(x-mx))
let cell_nonlin_pct = 100*vecmax(abs(deviationc))/(vecmax(yc)-vecmin(yc))
let cell_in_max_mv = 1000*vecmax(abs(y-mean(y)))

* OFFSET
* Input-referred, DQ against VREF where the outputs cross.
meas dc crossing find x when y=0
let preamp_offset_mv = 1000*crossing

* COMMON MODE
let cm = (v(outp)+v(outn))/2
let preamp_out_cm = mean(cm)
let preamp_cm_drop = vecmax(v(vdd)-cm)
let preamp_cm_drop_least = vecmin(v(vdd)-cm)

* SATURATION
let in1 = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]-@m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let in2 = @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]-@m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let tail3 = @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vds]-@m.xdut.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let tail4 = @m.xdut.xm4.msky130_fd_pr__nfet_01v8[vds]-@m.xdut.xm4.msky130_fd_pr__nfet_01v8[vdsat]
let preamp_input_margin_mv = 1000*vecmin(in1)
if vecmin(in2) < vecmin(in1)
  let preamp_input_margin_mv = 1000*vecmin(in2)
end
let preamp_tail_margin_mv = 1000*vecmin(tail3)
if vecmin(tail4) < vecmin(tail3)
  let preamp_tail_margin_mv = 1000*vecmin(tail4)
end

print preamp_gain preamp_nonlin_pct preamp_out_cm preamp_cm_drop preamp_cm_drop_least
print preamp_input_margin_mv preamp_tail_margin_mv preamp_offset_mv
print cell_nonlin_pct cell_in_max_mv
.endc
.end
