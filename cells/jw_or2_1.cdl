* jw_or2_1: X = A | B
.SUBCKT jw_or2_1 X A B VDD VSS
MN0 y A VSS VSS sg13_hv_nmos w=0.30u l=0.45u
MN1 y B VSS VSS sg13_hv_nmos w=0.30u l=0.45u
MP0 y A p1 VDD sg13_hv_pmos w=0.86u l=0.40u
MP1 p1 B VDD VDD sg13_hv_pmos w=0.86u l=0.40u
MN2 X y VSS VSS sg13_hv_nmos w=0.30u l=0.45u
MP2 X y VDD VDD sg13_hv_pmos w=0.86u l=0.40u
.ENDS
