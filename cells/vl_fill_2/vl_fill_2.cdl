* vl_fill_2: written by vigillatch.circuit from vigillatch/cells
.SUBCKT vl_fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
