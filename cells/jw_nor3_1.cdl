* jw_nor3_1: Y = !(A | B | C)
.SUBCKT jw_nor3_1 Y A B C VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos w=0.30u l=0.45u
MN1 Y B VSS VSS sg13_hv_nmos w=0.30u l=0.45u
MN2 Y C VSS VSS sg13_hv_nmos w=0.30u l=0.45u
MP0 Y A p1 VDD sg13_hv_pmos w=0.86u l=0.40u
MP1 p1 B p2 VDD sg13_hv_pmos w=0.86u l=0.40u
MP2 p2 C VDD VDD sg13_hv_pmos w=0.86u l=0.40u
.ENDS
