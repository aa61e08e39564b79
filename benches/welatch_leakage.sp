* vl_welatch_1 in the six leakage states of its Liberty

* WE low with both stored values for each D, and WE high with each D
xlow0 0 0 qlow0 vleak vss vl_welatch_1
xlow1 0 0 qlow1 vleak vss vl_welatch_1
xlow2 high 0 qlow2 vleak vss vl_welatch_1
xlow3 high 0 qlow3 vleak vss vl_welatch_1
xopen0 0 high qopen0 vleak vss vl_welatch_1
xopen1 high high qopen1 vleak vss vl_welatch_1

* Steer A, B and FB of every copy, the enabled ones too. Without FB's nodesets the operating point
* fell back to gmin stepping, which left the copies with D high and WE low between their states.
.nodeset v(xlow0.a)=0 v(xlow0.b)={vdd} v(xlow0.fb)={vdd}
.nodeset v(xlow1.a)={vdd} v(xlow1.b)=0 v(xlow1.fb)=0
.nodeset v(xlow2.a)=0 v(xlow2.b)={vdd} v(xlow2.fb)={vdd}
.nodeset v(xlow3.a)={vdd} v(xlow3.b)=0 v(xlow3.fb)=0
.nodeset v(xopen0.a)=0 v(xopen0.b)={vdd} v(xopen0.fb)={vdd}
.nodeset v(xopen1.a)={vdd} v(xopen1.b)=0 v(xopen1.fb)=0

vleak vleak 0 {vdd}
vhigh high 0 {vdd}
vvss vss 0 0

.option klu method=gear reltol=1e-4
.control
op

* print nothing unless every copy holds its state
let low = 0.1 * v(vleak)
let high_level = 0.9 * v(vleak)
let held = (v(qlow0) lt low) and (v(qlow1) gt high_level) and (v(qlow2) lt low) and (v(qlow3) gt high_level)
let held = held and (v(qopen0) lt low) and (v(qopen1) gt high_level)
if held
  let leakage_pw = -(v(vleak) * i(vleak) + v(high) * i(vhigh)) / 6 * 1e12
  print leakage_pw
else
  echo every copy must hold its state
end
quit
.endc
.end
