latch bit third state
* load models and cells
.lib cornerMOShv.lib mos_CORNER
.include ../cells.inc
.options temp=TEMPERATURE
* supply the bit
VDD supply 0 SUPPLY
* build both gates
Xgate_a B A ZA supply 0 gate strength=STRENGTH
Xgate_b A B ZB supply 0 gate strength=STRENGTH
* set starting node voltages
.ic START
.control
* run transient and read ends
tran 0.01n 200n 0 0.1n
meas tran A_end find v(A) at=200n
meas tran B_end find v(B) at=200n
meas tran ZA_end find v(ZA) at=200n
meas tran ZB_end find v(ZB) at=200n
meas tran supply_current find i(VDD) at=200n
.endc
.end
