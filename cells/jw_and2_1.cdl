* jw_and2_1: X = A & B
.SUBCKT jw_and2_1 X A B VDD VSS
MN0 y A n1 VSS sg13_hv_nmos w=0.50u l=0.45u
MN1 n1 B VSS VSS sg13_hv_nmos w=0.50u l=0.45u
MP0 y A VDD VDD sg13_hv_pmos w=0.86u l=0.40u
MP1 y B VDD VDD sg13_hv_pmos w=0.86u l=0.40u
MN2 X y VSS VSS sg13_hv_nmos w=0.30u l=0.45u
MP2 X y VDD VDD sg13_hv_pmos w=0.86u l=0.40u
.ENDS
