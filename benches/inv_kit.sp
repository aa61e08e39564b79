* vl_inv_1 at a fan-out of four

* stages and their loads
vsource n0 0 pwl(0 0 0.2n 0 0.3n {vdd} 5.3n {vdd} 5.4n 0)
xstage0 n0 n1 vdd vss vl_inv_1
xstage1 n1 n2 vdd vss vl_inv_1
xload1a n1 open1a vdd vss vl_inv_1
xload1b n1 open1b vdd vss vl_inv_1
xload1c n1 open1c vdd vss vl_inv_1
xload2a n2 open2a vdd vss vl_inv_1
xload2b n2 open2b vdd vss vl_inv_1
xload2c n2 open2c vdd vss vl_inv_1
xdut n2 n3 vdut vss vl_inv_1
xload3a n3 open3a vdd vss vl_inv_1
xload3b n3 open3b vdd vss vl_inv_1
xload3c n3 open3c vdd vss vl_inv_1
xload3d n3 open3d vdd vss vl_inv_1

* unloaded copies held in each input state for leakage
xlow 0 outlow vlow vss vl_inv_1
xhigh inhigh outhigh vhigh vss vl_inv_1
vinhigh inhigh 0 {vdd}

* supplies, with the stage under test and the leakage copies on their own
vvdd vdd 0 {vdd}
vdut vdut 0 {vdd}
vlow vlow 0 {vdd}
vhigh vhigh 0 {vdd}
vvss vss 0 0

.option klu method=gear reltol=1e-4
.control
op
let leakage_pw = -0.5 * (v(vlow) * i(vlow) + v(vhigh) * i(vhigh) + v(inhigh) * i(vinhigh)) * 1e12
print leakage_pw
tran 1p 10.5n 0 2p
let half = 0.5 * v(vdut)[0]
meas tran fall_delay trig v(n2) val=$&half rise=1 targ v(n3) val=$&half fall=1
meas tran rise_delay trig v(n2) val=$&half fall=1 targ v(n3) val=$&half rise=1
meas tran charge integ i(vdut) from=0.1n to=10.1n
let fo4_ps = 0.5 * (fall_delay + rise_delay) * 1e12
print fo4_ps
let energy_fj = -v(vdut)[0] * charge * 1e15
print energy_fj
quit
.endc
.end
