drawn delay section alone, its tuning range around the 500 ps lock

* The kit varactor's charge overflows cosh when gmin stepping swings a node by kilovolts, so
* the operating point gets more Newton steps and falls back on source stepping instead.
.option itl1=500 gminsteps=0 srcsteps=20

* SUPPLY AND BIAS
* The tails mirror an ideal 72.5 uA reference, the nominal current of one side (four bias units),
* through a diode of the same size, in place of the constant-gm bias that the lane uses.
vsup vdd 0 {vdd}
iref vdd nbias 72.5u
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vctrl steps from 0 to vdd inside one run, because an operating point at vctrl = vdd can fail
* to converge on the varactors.
vctrl vctrl 0 pwl(0 0 12n 0 12.5n {vdd})

* CLOCK
* A 500 MHz differential square wave at the cells' levels through 200 ohm. Its edges reach the
* first cell only, and the delay is taken from that cell's output on.
vckp ckp_src 0 pulse({vdd-0.49} {vdd-0.19} 0.3n 100p 100p 900p 2n)
vckn ckn_src 0 pulse({vdd-0.19} {vdd-0.49} 0.3n 100p 100p 900p 2n)
rckp ckp_src inp 200
rckn ckn_src inn 200

* TWO SECTIONS
* Section 2 loads section 1 as in the line. The delay runs from the first cell's output of
* section 1 to that of section 2, twelve cells driven and loaded by drawn cells.
xsec1 inp inn midp midn vctrl nbias vdd 0 delay_section
xsec2 midp midn outp outn vctrl nbias vdd 0 delay_section
.nodeset v(xsec1.a1)={vdd-0.4} v(xsec1.b1)={vdd-0.4} v(xsec2.a1)={vdd-0.4} v(xsec2.b1)={vdd-0.4}
+ v(midp)={vdd-0.4} v(midn)={vdd-0.4} v(outp)={vdd-0.4} v(outn)={vdd-0.4}

.control
tran 10p 24n
let din = v(xsec1.a1)-v(xsec1.b1)
let dout = v(xsec2.a1)-v(xsec2.b1)

* SLOW END AND FAST END
* Each output crossing is the first one after its input crossing.
meas tran rin0 when din=0 rise=1 td=6n
meas tran fin0 when din=0 fall=1 td=6n
meas tran rin1 when din=0 rise=1 td=18n
meas tran fin1 when din=0 fall=1 td=18n
let start_r0 = rin0 + 50p
let start_f0 = fin0 + 50p
let start_r1 = rin1 + 50p
let start_f1 = fin1 + 50p
meas tran rout0 when dout=0 rise=1 td=$&start_r0
meas tran fout0 when dout=0 fall=1 td=$&start_f0
meas tran rout1 when dout=0 rise=1 td=$&start_r1
meas tran fout1 when dout=0 fall=1 td=$&start_f1
let delay_slow_ps = ((rout0-rin0)+(fout0-fin0))*0.5e12
let delay_fast_ps = ((rout1-rin1)+(fout1-fin1))*0.5e12
let lock_margin_ps = min(delay_slow_ps-500, 500-delay_fast_ps)
let tuning_ratio = delay_slow_ps/delay_fast_ps
print delay_slow_ps delay_fast_ps lock_margin_ps tuning_ratio
.endc
.end
