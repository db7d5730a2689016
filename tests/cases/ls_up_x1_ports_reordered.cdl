* Test case: ls_up_x1 with A and X exchanged in the .SUBCKT line only (devices as drawn):
* the recipe's pin order is the cell's, so bslice refuses it (BS-258).
* ls_up_x1: 1.2 V -> 3.3 V level shifter (KSF circuit, Kursun/Secareanu/Friedman, Sec. 2).
* Sized by ngspice runs of the paper bench (flow/paper_bench.py; 1 pF, 1 MHz) on the
* schematic and on Magic extractions of bslice layouts; w is the total width over ng fingers.
* Every finger lies in its kit model's valid range (hv: W 0.30-10 um, L from 0.45 nmos / 0.40
* pmos; lv: W 0.15-10 um, L from 0.13), which bslice reads from the model files and enforces.
* Round 5 (reports/ls_up_x1_paper.md): the keepers at the hv model's least width, 0.30 um,
* long enough that their fights with MN1 (MP3, L 3.0) and with MN3+MN2 (MP2 L 0.9, MP4 L 0.75)
* cost little; MN3 2.4u/4 and MN2 1.2u/2 win back the X-falling edge the wider MP4 slowed.
.SUBCKT ls_up_x1 X A VDD VDDH VSS
*.PININFO A:I X:O VDD:B VDDH:B VSS:B
MI1N n1 A VSS VSS sg13_lv_nmos m=1 w=0.30u l=130.00n ng=1
MI1P n1 A VDD VDD sg13_lv_pmos m=1 w=0.50u l=130.00n ng=1
MN1 n2 A VSS VSS sg13_hv_nmos m=1 w=2.40u l=450.00n ng=4
MN3 n4 n1 m VSS sg13_hv_nmos m=1 w=2.40u l=450.00n ng=4
MN2 m X VSS VSS sg13_hv_nmos m=1 w=1.20u l=450.00n ng=2
MP1 n2 n4 VDDH VDDH sg13_hv_pmos m=1 w=0.90u l=450.00n ng=1
MP2 n4 n2 VDDH VDDH sg13_hv_pmos m=1 w=0.30u l=900.00n ng=1
MP4 n4 X VDDH VDDH sg13_hv_pmos m=1 w=0.30u l=750.00n ng=1
MP3 n2 X VDDH VDDH sg13_hv_pmos m=1 w=0.30u l=3000.00n ng=1
MI2N X n2 VSS VSS sg13_hv_nmos m=1 w=2.40u l=450.00n ng=4
MI2P X n2 VDDH VDDH sg13_hv_pmos m=1 w=3.60u l=450.00n ng=4
.ENDS
