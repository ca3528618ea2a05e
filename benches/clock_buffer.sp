* clock buffer delay and duty cycle, loaded with the receive bit's clock inputs

* SUPPLIES
vdd vdd 0 {vdd}
vbuf vddbuf 0 {vdd}

* CML CLOCK SOURCE
* 0.3 Vppd at vdd - 0.4 V, 80 ps edges behind about the output resistance of a delay cell
.param vcm={vdd-0.4} swing=0.15
vsp srcp 0 PULSE({vcm-swing/2} {vcm+swing/2} 0.5n 80p 80p 420p 1n)
vsn srcn 0 PULSE({vcm+swing/2} {vcm-swing/2} 0.5n 80p 80p 420p 1n)
rsp srcp inp 1k
rsn srcn inn 1k

* DEVICE UNDER TEST
xbuf inp inn ck ckb vddbuf 0 clock_buffer

* LOADS
* Even and error samplers and the retime latch on CK, the odd sampler and three deserialisers on CKB
vref refcm 0 {vcm}
vdata datap 0 {vcm+0.01}
xeven datap refcm refcm refcm ck evenq evenqb vdd 0 sampler
xerror datap refcm refcm refcm ck errq errqb vdd 0 sampler
xodd datap refcm refcm refcm ckb oddq oddqb vdd 0 sampler
xretime oddq ck oddrt vdd 0 retime_latch
xdeven evenq ckb 0 0 de0 de1 de2 de3 vdd 0 deser4
xderror errq ckb 0 0 dr0 dr1 dr2 dr3 vdd 0 deser4
xdodd oddrt ckb 0 0 do0 do1 do2 do3 vdd 0 deser4

.tran 5p 12n
.control
run
let half = mean(v(vdd))/2
let vind = v(inp)-v(inn)
meas tran trin when vind=0 rise=1 from=10n
meas tran tfin when vind=0 fall=1 from=$&trin
meas tran trck when v(ck)=$&half rise=1 from=$&trin
meas tran tfck when v(ck)=$&half fall=1 from=$&trck
meas tran trckb when v(ckb)=$&half rise=1 from=$&tfin
meas tran ibuf avg i(vbuf) from=10n to=12n
let clkbuf_delay_ps = (trck - trin)*1e12
let ckb_delay_ps = (trckb - tfin)*1e12
let ck_high_error_ps = (tfck - trck)*1e12 - 500
let ckb_spacing_error_ps = (trckb - trck)*1e12 - 500
let duty_error_ps = max(abs(ck_high_error_ps), abs(ckb_spacing_error_ps))
let clkbuf_power_mw = -ibuf*mean(v(vdd))*1e3
print clkbuf_delay_ps ckb_delay_ps ck_high_error_ps ckb_spacing_error_ps duty_error_ps clkbuf_power_mw
.endc
.end
