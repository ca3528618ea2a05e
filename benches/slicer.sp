* slicer input offset, binary search on one data sampler

* SUPPLIES
vdd vdd 0 {vdd}

* CLOCK
.param vcm={vdd-0.4} swing=0.15
vsp srcp 0 PULSE({vcm-swing/2} {vcm+swing/2} 0.5n 80p 80p 420p 1n)
vsn srcn 0 PULSE({vcm+swing/2} {vcm-swing/2} 0.5n 80p 80p 420p 1n)
rsp srcp clkp 1k
rsn srcn clkn 1k
xbuf clkp clkn ck ckb vdd 0 clock_buffer

* DATA AND THRESHOLD
* Both come through the combiner's 445 ohm load, the threshold pair at refcm.
.param vos=0
vip datap 0 {vcm+vos/2}
vin datan 0 {vcm-vos/2}
vth thref 0 {vcm}
rip datap inp 445
rin datan inn 445
rth thref refcm 445
* Combiner output node: drains of its three transconductors and the wire to three samplers
csrcp inp 0 40f
csrcn inn 0 40f

* DEVICE UNDER TEST AND ITS LOADS
xdut inp inn refcm refcm ck q qb vdd 0 sampler
xodd inp inn refcm refcm ckb oddq oddqb vdd 0 sampler
xdeser q ckb 0 0 w0 w1 w2 w3 vdd 0 deser4

.control
let low = -0.064
let high = 0.064
let step = 0
while step < 8
  let middle = (low + high)/2
  alterparam vos = $&middle
  reset
  tran 5p 3.5n
  meas tran decision find v(q) at=3.45n
  let half = 0.5*v(vdd)[0]
  if decision > half
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let offset_mv = 500*(low + high)
print offset_mv
.endc
.end
