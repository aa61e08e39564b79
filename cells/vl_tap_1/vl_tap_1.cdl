* vl_tap_1: written by vigillatch.circuit from vigillatch/cells
.SUBCKT vl_tap_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
