* jw_xnor2_1: Y = !(A ^ B) = !(A & !B | !A & B)
.SUBCKT jw_xnor2_1 Y A B VDD VSS
MN0 an A VSS VSS sg13_hv_nmos w=0.30u l=0.45u
MP0 an A VDD VDD sg13_hv_pmos w=0.86u l=0.40u
MN1 bn B VSS VSS sg13_hv_nmos w=0.30u l=0.45u
MP1 bn B VDD VDD sg13_hv_pmos w=0.86u l=0.40u
MN2 Y A n1 VSS sg13_hv_nmos w=0.50u l=0.45u
MN3 n1 bn VSS VSS sg13_hv_nmos w=0.50u l=0.45u
MN4 n2 B VSS VSS sg13_hv_nmos w=0.50u l=0.45u
MN5 Y an n2 VSS sg13_hv_nmos w=0.50u l=0.45u
MP2 p1 A VDD VDD sg13_hv_pmos w=0.86u l=0.40u
MP3 p1 bn VDD VDD sg13_hv_pmos w=0.86u l=0.40u
MP4 Y B p1 VDD sg13_hv_pmos w=0.86u l=0.40u
MP5 Y an p1 VDD sg13_hv_pmos w=0.86u l=0.40u
.ENDS
