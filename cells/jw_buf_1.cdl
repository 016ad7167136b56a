* jw_buf_1: X = A
.SUBCKT jw_buf_1 X A VDD VSS
MN0 an A VSS VSS sg13_hv_nmos w=0.30u l=0.45u
MP0 an A VDD VDD sg13_hv_pmos w=0.86u l=0.40u
MN1 X an VSS VSS sg13_hv_nmos w=0.30u l=0.45u
MP1 X an VDD VDD sg13_hv_pmos w=0.86u l=0.40u
.ENDS
