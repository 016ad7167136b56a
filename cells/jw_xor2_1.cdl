* jw_xor2_1: X = A ^ B = !(A & B | !A & !B)
.SUBCKT jw_xor2_1 X A B VDD VSS
MN0 an A VSS VSS sg13_hv_nmos w=0.30u l=0.45u
MP0 an A VDD VDD sg13_hv_pmos w=0.86u l=0.40u
MN1 bn B VSS VSS sg13_hv_nmos w=0.30u l=0.45u
MP1 bn B VDD VDD sg13_hv_pmos w=0.86u l=0.40u
MN2 X A n1 VSS sg13_hv_nmos w=0.50u l=0.45u
MN3 n1 B VSS VSS sg13_hv_nmos w=0.50u l=0.45u
MN4 n2 bn VSS VSS sg13_hv_nmos w=0.50u l=0.45u
MN5 X an n2 VSS sg13_hv_nmos w=0.50u l=0.45u
MP2 p1 A VDD VDD sg13_hv_pmos w=0.86u l=0.40u
MP3 p1 B VDD VDD sg13_hv_pmos w=0.86u l=0.40u
MP4 X bn p1 VDD sg13_hv_pmos w=0.86u l=0.40u
MP5 X an p1 VDD sg13_hv_pmos w=0.86u l=0.40u
.ENDS
