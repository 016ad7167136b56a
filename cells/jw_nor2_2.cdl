* jw_nor2_2: Y = !(A | B)
.SUBCKT jw_nor2_2 Y A B VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos w=0.30u l=0.45u
MN1 Y B VSS VSS sg13_hv_nmos w=0.30u l=0.45u
MN2 Y B VSS VSS sg13_hv_nmos w=0.30u l=0.45u
MN3 Y A VSS VSS sg13_hv_nmos w=0.30u l=0.45u
MP0 Y A p1 VDD sg13_hv_pmos w=0.86u l=0.40u
MP1 p1 B VDD VDD sg13_hv_pmos w=0.86u l=0.40u
MP2 p1 B VDD VDD sg13_hv_pmos w=0.86u l=0.40u
MP3 Y A p1 VDD sg13_hv_pmos w=0.86u l=0.40u
.ENDS
