keeper loop transfer curves
* load models and cells
.lib cornerMOShv.lib mos_tt
.include ../cells.inc
.param strength=1
.options temp=25
* hold gate input low
VDD supply 0 3.3
VB B 0 0
* build curve a: force ZA, read A
Xfirst_a B A_a supply 0 inverter scale=1
Xsecond_a A_a ZA_a supply 0 inverter scale=1
Xfeedback_a ZA_a A_a supply 0 inverter scale={strength}
VZA ZA_a 0 0
* build curve b: force A, read ZA
Xsecond_b A_b ZA_b supply 0 inverter scale=1
VA A_b 0 0
* build whole gate for switching
Xgate B_g A_g ZA_g supply 0 gate strength={strength}
VBG B_g 0 0
.control
* sweep curve a both ways
dc VZA 0 3.3 0.001
wrdata curve_a_up.txt v(A_a)
dc VZA 3.3 0 -0.001
wrdata curve_a_down.txt v(A_a)
* sweep curve b both ways
dc VA 0 3.3 0.001
wrdata curve_b_up.txt v(ZA_b)
dc VA 3.3 0 -0.001
wrdata curve_b_down.txt v(ZA_b)
* sweep gate input both ways
dc VBG 0 3.3 0.001
wrdata gate_up.txt v(A_g) v(ZA_g)
dc VBG 3.3 0 -0.001
wrdata gate_down.txt v(A_g) v(ZA_g)
.endc
.end
