* vl_fill_1: written by vigillatch.circuit from vigillatch/cells
.SUBCKT vl_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
