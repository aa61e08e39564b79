* vl_inv_1: written by vigillatch.circuit from vigillatch/cells
.SUBCKT vl_inv_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
MP0 Y A VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
.ENDS
