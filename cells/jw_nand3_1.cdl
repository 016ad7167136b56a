* jw_nand3_1: Y = !(A & B & C)
.SUBCKT jw_nand3_1 Y A B C VDD VSS
MN0 Y A n1 VSS sg13_hv_nmos w=0.52u l=0.45u
MN1 n1 B n2 VSS sg13_hv_nmos w=0.52u l=0.45u
MN2 n2 C VSS VSS sg13_hv_nmos w=0.52u l=0.45u
MP0 Y A VDD VDD sg13_hv_pmos w=0.86u l=0.40u
MP1 Y B VDD VDD sg13_hv_pmos w=0.86u l=0.40u
MP2 Y C VDD VDD sg13_hv_pmos w=0.86u l=0.40u
.ENDS
