.SUBCKT ls_dn_x1 A X VDD VDDH VSS
*.PININFO A:I X:O VDD:B VDDH:B VSS:B
MI1N n1 A VSS VSS sg13_hv_nmos m=1 w=0.30u l=450.00n ng=1
MI1P n1 A VDDH VDDH sg13_hv_pmos m=1 w=0.60u l=400.00n ng=1
MN1 n2 A VSS VSS sg13_hv_nmos m=1 w=0.60u l=450.00n ng=1
MN3 n4 n1 m VSS sg13_hv_nmos m=1 w=0.60u l=450.00n ng=1
MN2 m X VSS VSS sg13_lv_nmos m=1 w=0.60u l=130.00n ng=1
MP1 n2 n4 VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP2 n4 n2 VDD VDD sg13_lv_pmos m=1 w=0.15u l=130.00n ng=1
MP4 n4 X VDD VDD sg13_lv_pmos m=1 w=0.15u l=130.00n ng=1
MP3 n2 X VDD VDD sg13_lv_pmos m=1 w=0.15u l=130.00n ng=1
MI2N X n2 VSS VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=1
MI2P X n2 VDD VDD sg13_lv_pmos m=1 w=2.00u l=130.00n ng=1
.ENDS
