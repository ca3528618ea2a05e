Koltap channel, victim insertion loss pad to pad
.include $ROOT/build/channel/ladder.sp

* DRAM END
vs src 0 dc 0 ac 1
rs src v_far 40
cpad_far v_far 0 250f
ra_far a_far 0 40
cpad_a_far a_far 0 250f
rb_far b_far 0 40
cpad_b_far b_far 0 250f

* CHANNEL
xchannel a_near v_near b_near a_far v_far b_far channel_dq

* CONTROLLER END
rt v_near 0 40
cpad_near v_near 0 200f
ra_near a_near 0 40
cpad_a_near a_near 0 200f
rb_near b_near 0 40
cpad_b_near b_near 0 200f

.option klu
.save v(v_near)
.ac lin 1000 5e6 5e9

* S21 between 40 ohm ports is twice the controller pad voltage for a 1 V source
.meas ac gain_500mhz find vdb(v_near) at=500e6
.meas ac gain_1ghz find vdb(v_near) at=1e9
.meas ac phase_low find vp(v_near) at=995e6
.meas ac phase_high find vp(v_near) at=1005e6
.meas ac loss_500mhz_db param='-gain_500mhz - 20*log10(2)'
.meas ac loss_1ghz_db param='-gain_1ghz - 20*log10(2)'

* Group delay at 1 GHz over 10 MHz, the phase step folded into one turn
.meas ac phase_step param='phase_high - phase_low - 6.283185307*floor((phase_high - phase_low + 3.141592654) / 6.283185307)'
.meas ac delay_ns param='-phase_step / (6.283185307*10e6) * 1e9'
.end
