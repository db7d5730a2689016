* ls_up_x1 with its input port A on no device (the gates moved to an internal net ain):
* a signal port that connects to nothing, refused (BS-214) by tests/test_12_recipes.py.
.SUBCKT ls_up_x1 A X VDD VDDH VSS
*.PININFO A:I X:O VDD:B VDDH:B VSS:B
MI1N n1 ain VSS VSS sg13_lv_nmos m=1 w=0.30u l=130.00n ng=1
MI1P n1 ain VDD VDD sg13_lv_pmos m=1 w=0.50u l=130.00n ng=1
MN1 n2 ain VSS VSS sg13_hv_nmos m=1 w=2.40u l=450.00n ng=4
MN3 n4 n1 m VSS sg13_hv_nmos m=1 w=2.40u l=450.00n ng=4
MN2 m X VSS VSS sg13_hv_nmos m=1 w=1.20u l=450.00n ng=2
MP1 n2 n4 VDDH VDDH sg13_hv_pmos m=1 w=0.90u l=450.00n ng=1
MP2 n4 n2 VDDH VDDH sg13_hv_pmos m=1 w=0.30u l=900.00n ng=1
MP4 n4 X VDDH VDDH sg13_hv_pmos m=1 w=0.30u l=750.00n ng=1
MP3 n2 X VDDH VDDH sg13_hv_pmos m=1 w=0.30u l=3000.00n ng=1
MI2N X n2 VSS VSS sg13_hv_nmos m=1 w=2.40u l=450.00n ng=4
MI2P X n2 VDDH VDDH sg13_hv_pmos m=1 w=3.60u l=450.00n ng=4
.ENDS
