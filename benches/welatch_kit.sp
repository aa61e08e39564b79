* vl_welatch_1 writes at 0.2 ns slew into 20 fF

* stored 0, then write 1 and write 0 with WE pulses, then follow D with WE high
vwe we 0 pwl(0 {vdd} 1n {vdd} 1.3333n 0 3n 0 3.3333n {vdd} 7n {vdd} 7.3333n 0 9n 0 9.3333n {vdd})
vd d 0 pwl(0 0 2n 0 2.3333n {vdd} 8n {vdd} 8.3333n 0 13n 0 13.3333n {vdd} 17n {vdd} 17.3333n 0)
xdut d we q vdut vss vl_welatch_1
cq q 0 20f
vdut vdut 0 {vdd}
vvss vss 0 0

.option klu method=gear reltol=1e-4
.control
tran 1p 21n 0 5p
let half = 0.5 * v(vdut)[0]
meas tran we_rise trig v(we) val=$&half rise=1 targ v(q) val=$&half rise=1
meas tran we_fall trig v(we) val=$&half rise=2 targ v(q) val=$&half fall=1
meas tran d_rise trig v(d) val=$&half rise=2 targ v(q) val=$&half rise=2
meas tran d_fall trig v(d) val=$&half fall=2 targ v(q) val=$&half fall=2
let we_delay_ps = 0.5 * (we_rise + we_fall) * 1e12
print we_delay_ps
let d_delay_ps = 0.5 * (d_rise + d_fall) * 1e12
print d_delay_ps

* supply energy of both writes, from 50 ps before WE rises to 50 ps before it falls, less leakage
meas tran charge_1 integ i(vdut) from=2.95n to=6.95n
meas tran charge_0 integ i(vdut) from=8.95n to=12.95n
meas tran lead_1 find i(vdut) at=2.95n
meas tran tail_1 find i(vdut) at=6.95n
meas tran lead_0 find i(vdut) at=8.95n
meas tran tail_0 find i(vdut) at=12.95n
let leak_charge = 0.5 * (lead_1 + tail_1 + lead_0 + tail_0) * 4e-9
let write_energy_fj = -0.5 * v(vdut)[0] * (charge_1 + charge_0 - leak_charge) * 1e15
print write_energy_fj
quit
.endc
.end
