delay section range over the whole control voltage

* The kit varactor's charge overflows cosh when gmin stepping swings a node by kilovolts, so
* the operating point gets more Newton steps and falls back on source stepping instead.
.option itl1=500 gminsteps=0 srcsteps=20

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
xvref vref vdd 0 vref_gen
ibias vdd ibias_bias 20u
xbias nbias ibias_bias vdd 0 cgm_bias
* vctrl steps from 0 to the preset and then to vdd inside one run, because an operating point
* at vctrl = vdd can fail to converge on the varactors.
vctrl vctrl 0 pwl(0 0 12n 0 12.5n {0.65*vdd} 24n {0.65*vdd} 24.5n {vdd})

* CLOCK
* 500 MHz at POD levels: 40 ohm driver against the 60 ohm termination, pad capacitance.
vck ck_src 0 pulse(0 {vdd} 0.3n 50p 50p 950p 2n)
rck ck_src ck 40
rterm vdd ck 60
cpad ck 0 200f
ipre vdd ibias_pre 20u
xpre ck vref inp inn ibias_pre 0 vdd 0 preamp

* SECTION WITH ITS LOADS
* The output carries the main-tap input of a combiner at full main code and the next section's
* first cell, as section 1 of the main line does.
xsec inp inn outp outn vctrl nbias vdd 0 delay_section
xnext outp outn nextp nextn vctrl nbias vdd 0 delay_cell
icomb vdd ibias_comb 20u
xcomb inp inn outp outn inp inn 0 0 0 vdd 0 0 vdd vdd vdd vdd vdd vdd 0 0 0 vdd vdd 0 0 0 0 0 0 0
+ combp combn ibias_comb vdd 0 combiner
.nodeset v(xsec.a1)={vdd-0.4} v(xsec.b1)={vdd-0.4} v(xsec.a2)={vdd-0.4} v(xsec.b2)={vdd-0.4}
+ v(xsec.a3)={vdd-0.4} v(xsec.b3)={vdd-0.4} v(xsec.a4)={vdd-0.4} v(xsec.b4)={vdd-0.4}
+ v(xsec.a5)={vdd-0.4} v(xsec.b5)={vdd-0.4} v(xsec.a6)={vdd-0.4} v(xsec.b6)={vdd-0.4}
+ v(xsec.a7)={vdd-0.4} v(xsec.b7)={vdd-0.4} v(xsec.a8)={vdd-0.4} v(xsec.b8)={vdd-0.4}
+ v(xsec.a9)={vdd-0.4} v(xsec.b9)={vdd-0.4} v(xsec.a10)={vdd-0.4} v(xsec.b10)={vdd-0.4}
+ v(xsec.a11)={vdd-0.4} v(xsec.b11)={vdd-0.4} v(outp)={vdd-0.4} v(outn)={vdd-0.4} v(nextp)={vdd-0.4}
+ v(nextn)={vdd-0.4}
.control
tran 10p 36n
let din = v(inp)-v(inn)
let dout = v(outp)-v(outn)

* SLOW END, PRESET AND FAST END
meas tran rin0 when din=0 rise=1 td=6n
meas tran rout0 when dout=0 rise=1 td=6.4n
meas tran fin0 when din=0 fall=1 td=6n
meas tran fout0 when dout=0 fall=1 td=7.4n
meas tran rin1 when din=0 rise=1 td=18n
meas tran rout1 when dout=0 rise=1 td=18.4n
meas tran fin1 when din=0 fall=1 td=18n
meas tran fout1 when dout=0 fall=1 td=19.4n
meas tran rin2 when din=0 rise=1 td=30n
meas tran rout2 when dout=0 rise=1 td=30.4n
meas tran fin2 when din=0 fall=1 td=30n
meas tran fout2 when dout=0 fall=1 td=31.4n
let delay_max_ps = ((rout0-rin0)+(fout0-fin0))*0.5e12
let delay_preset_ps = ((rout1-rin1)+(fout1-fin1))*0.5e12
let delay_min_ps = ((rout2-rin2)+(fout2-fin2))*0.5e12
let slow_side_ps = delay_max_ps-500
print delay_max_ps delay_preset_ps delay_min_ps slow_side_ps
.endc
.end
