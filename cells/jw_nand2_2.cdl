* jw_nand2_2: Y = !(A & B)
.SUBCKT jw_nand2_2 Y A B VDD VSS
MN0 Y A n1 VSS sg13_hv_nmos w=0.50u l=0.45u
MN1 n1 B VSS VSS sg13_hv_nmos w=0.50u l=0.45u
MN2 n1 B VSS VSS sg13_hv_nmos w=0.50u l=0.45u
MN3 Y A n1 VSS sg13_hv_nmos w=0.50u l=0.45u
MP0 Y A VDD VDD sg13_hv_pmos w=0.86u l=0.40u
MP1 Y B VDD VDD sg13_hv_pmos w=0.86u l=0.40u
MP2 Y B VDD VDD sg13_hv_pmos w=0.86u l=0.40u
MP3 Y A VDD VDD sg13_hv_pmos w=0.86u l=0.40u
.ENDS
