* vref: divider ratio, power and tracking of a VDDQ step, loaded by the preamp

* SUPPLY
* A 90 mV, 100 ps droop at 2 ns tests tracking through the split decoupling.
vsupply vdd 0 pwl(0 {vdd} 2n {vdd} 2.1n {vdd-0.09})
vdivider vdd vdd_divider 0
xdut vref vdd_divider 0 vref_gen

* LOAD
* The preamp is the real load: its VREF side has a resistive attenuator, and in offset
* calibration its DQ side is switched onto VREF as well. An idle terminated DQ sits at VDDQ.
ibias vdd bias 20u
vcal cal 0 0
xpreamp vdd vref outp outn bias cal vdd 0 preamp

.control
op
let vref_ratio = v(vref)/v(vdd)
let vref_power_mw = i(vdivider)*v(vdd)*1e3
print vref_ratio vref_power_mw

let supply = v(vdd)
alter vcal dc = supply
op
let vref_ratio_cal = v(vref)/v(vdd)
let calibrating = v(cal)/v(vdd)
print vref_ratio_cal calibrating
alter vcal dc = 0

* Tracking is taken against the divider's own DC ratio, so that mismatch does not count twice
tran 5p 12n
let start = v(vref)[0]/v(vdd)[0]
let vref_track_mv = vecmax(abs(v(vref) - start*v(vdd)))*1e3
print vref_track_mv
.endc
.end
