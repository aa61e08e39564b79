* vl_welatch_1: written by vigillatch.circuit from vigillatch/cells
.SUBCKT vl_welatch_1 D WE Q VDD VSS
*.PININFO D:I WE:I Q:O VDD:B VSS:B
MP0A YA B VDD VDD sg13_hv_pmos w=1.99u l=0.45u ng=1
MP1A A B YA VDD sg13_hv_pmos w=1.99u l=0.45u ng=1
MN1A A B XA VSS sg13_hv_nmos w=0.99u l=0.45u ng=1
MN0A XA B VSS VSS sg13_hv_nmos w=0.99u l=0.45u ng=1
MN2A VDD A XA VSS sg13_hv_nmos w=0.99u l=0.45u ng=1
MP2A VSS A YA VDD sg13_hv_pmos w=1.99u l=0.45u ng=1
MP0B YB A VDD VDD sg13_hv_pmos w=1.99u l=0.45u ng=1
MP1B FB A YB VDD sg13_hv_pmos w=1.99u l=0.45u ng=1
MN1B FB A XB VSS sg13_hv_nmos w=0.99u l=0.45u ng=1
MN0B XB A VSS VSS sg13_hv_nmos w=0.99u l=0.45u ng=1
MN2B VDD FB XB VSS sg13_hv_nmos w=0.99u l=0.45u ng=1
MP2B VSS FB YB VDD sg13_hv_pmos w=1.99u l=0.45u ng=1
MNFB B WE_N FB VSS sg13_hv_nmos w=0.99u l=0.45u ng=1
MPFB B WE FB VDD sg13_hv_pmos w=1.99u l=0.45u ng=1
MNWR B WE D_N VSS sg13_hv_nmos w=0.99u l=0.45u ng=1
MPWR B WE_N D_N VDD sg13_hv_pmos w=1.99u l=0.45u ng=1
MND D_N D VSS VSS sg13_hv_nmos w=0.99u l=0.45u ng=1
MPD D_N D VDD VDD sg13_hv_pmos w=1.99u l=0.45u ng=1
MNE WE_N WE VSS VSS sg13_hv_nmos w=0.99u l=0.45u ng=1
MPE WE_N WE VDD VDD sg13_hv_pmos w=1.99u l=0.45u ng=1
MNQ Q B VSS VSS sg13_hv_nmos w=0.99u l=0.45u ng=1
MPQ Q B VDD VDD sg13_hv_pmos w=1.99u l=0.45u ng=1
.ENDS
