* tst_stress_x2: a made-up stress cell for the generator's tests and `make bench`, not a
* product: ls_up_x1's KSF level shifter twice in one slice (A1 -> X1, A2 -> X2; device
* sizes copied from cells/ls_up_x1.cdl, nets and devices renamed per copy with _1 / _2)
* and an hv NAND2 on VDDH of X1 and X2 giving Y. 26 devices, 14 in-slice signal nets
* (per copy A, X, n1, n2, n4, m; then Y and the NAND's stack node ny).
* Made by: grep '^M' cells/ls_up_x1.cdl | awk (fields 2-4: A->Ak, X->Xk, n1/n2/n4/m -> _k;
* device name -> _k) for k = 1, 2; the NAND2 written for this case. Every finger lies in its kit
* model's valid range (hv W 0.30-10 um, nmos L >= 0.45, pmos L >= 0.40; lv W 0.15-10, L >= 0.13).
.SUBCKT tst_stress_x2 A1 A2 X1 X2 Y VDD VDDH VSS
MI1N_1 n1_1 A1 VSS VSS sg13_lv_nmos m=1 w=0.30u l=130.00n ng=1
MI1P_1 n1_1 A1 VDD VDD sg13_lv_pmos m=1 w=0.50u l=130.00n ng=1
MN1_1 n2_1 A1 VSS VSS sg13_hv_nmos m=1 w=2.40u l=450.00n ng=4
MN3_1 n4_1 n1_1 m_1 VSS sg13_hv_nmos m=1 w=2.40u l=450.00n ng=4
MN2_1 m_1 X1 VSS VSS sg13_hv_nmos m=1 w=1.20u l=450.00n ng=2
MP1_1 n2_1 n4_1 VDDH VDDH sg13_hv_pmos m=1 w=0.90u l=450.00n ng=1
MP2_1 n4_1 n2_1 VDDH VDDH sg13_hv_pmos m=1 w=0.30u l=900.00n ng=1
MP4_1 n4_1 X1 VDDH VDDH sg13_hv_pmos m=1 w=0.30u l=750.00n ng=1
MP3_1 n2_1 X1 VDDH VDDH sg13_hv_pmos m=1 w=0.30u l=3000.00n ng=1
MI2N_1 X1 n2_1 VSS VSS sg13_hv_nmos m=1 w=2.40u l=450.00n ng=4
MI2P_1 X1 n2_1 VDDH VDDH sg13_hv_pmos m=1 w=3.60u l=450.00n ng=4
MI1N_2 n1_2 A2 VSS VSS sg13_lv_nmos m=1 w=0.30u l=130.00n ng=1
MI1P_2 n1_2 A2 VDD VDD sg13_lv_pmos m=1 w=0.50u l=130.00n ng=1
MN1_2 n2_2 A2 VSS VSS sg13_hv_nmos m=1 w=2.40u l=450.00n ng=4
MN3_2 n4_2 n1_2 m_2 VSS sg13_hv_nmos m=1 w=2.40u l=450.00n ng=4
MN2_2 m_2 X2 VSS VSS sg13_hv_nmos m=1 w=1.20u l=450.00n ng=2
MP1_2 n2_2 n4_2 VDDH VDDH sg13_hv_pmos m=1 w=0.90u l=450.00n ng=1
MP2_2 n4_2 n2_2 VDDH VDDH sg13_hv_pmos m=1 w=0.30u l=900.00n ng=1
MP4_2 n4_2 X2 VDDH VDDH sg13_hv_pmos m=1 w=0.30u l=750.00n ng=1
MP3_2 n2_2 X2 VDDH VDDH sg13_hv_pmos m=1 w=0.30u l=3000.00n ng=1
MI2N_2 X2 n2_2 VSS VSS sg13_hv_nmos m=1 w=2.40u l=450.00n ng=4
MI2P_2 X2 n2_2 VDDH VDDH sg13_hv_pmos m=1 w=3.60u l=450.00n ng=4
MNY1 Y X1 ny VSS sg13_hv_nmos m=1 w=1.20u l=450.00n ng=2
MNY2 ny X2 VSS VSS sg13_hv_nmos m=1 w=1.20u l=450.00n ng=2
MPY1 Y X1 VDDH VDDH sg13_hv_pmos m=1 w=0.90u l=450.00n ng=1
MPY2 Y X2 VDDH VDDH sg13_hv_pmos m=1 w=0.90u l=450.00n ng=1
.ENDS
