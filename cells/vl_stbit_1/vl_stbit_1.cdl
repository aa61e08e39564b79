* vl_stbit_1: written by vigillatch.circuit from vigillatch/cells
.SUBCKT vl_stbit_1 WL BL BL_N Q VDD VSS
*.PININFO WL:I BL:I BL_N:I Q:O VDD:B VSS:B
MP0A YA B VDD VDD sg13_hv_pmos w=1.99u l=0.45u ng=1
MP1A A B YA VDD sg13_hv_pmos w=1.99u l=0.45u ng=1
MN1A A B XA VSS sg13_hv_nmos w=0.99u l=0.45u ng=1
MN0A XA B VSS VSS sg13_hv_nmos w=0.99u l=0.45u ng=1
MN2A VDD A XA VSS sg13_hv_nmos w=0.99u l=0.45u ng=1
MP2A VSS A YA VDD sg13_hv_pmos w=1.99u l=0.45u ng=1
MP0B YB A VDD VDD sg13_hv_pmos w=1.99u l=0.45u ng=1
MP1B B A YB VDD sg13_hv_pmos w=1.99u l=0.45u ng=1
MN1B B A XB VSS sg13_hv_nmos w=0.99u l=0.45u ng=1
MN0B XB A VSS VSS sg13_hv_nmos w=0.99u l=0.45u ng=1
MN2B VDD B XB VSS sg13_hv_nmos w=0.99u l=0.45u ng=1
MP2B VSS B YB VDD sg13_hv_pmos w=1.99u l=0.45u ng=1
MNWA A WL BL VSS sg13_hv_nmos w=0.99u l=0.45u ng=1
MNWB B WL BL_N VSS sg13_hv_nmos w=0.99u l=0.45u ng=1
MNQ Q B VSS VSS sg13_hv_nmos w=0.99u l=0.45u ng=1
MPQ Q B VDD VDD sg13_hv_pmos w=1.99u l=0.45u ng=1
.ENDS
