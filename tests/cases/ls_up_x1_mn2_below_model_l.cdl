* ls_up_x1: 1.2 V -> 3.3 V level shifter (KSF circuit, Kursun/Secareanu/Friedman, Sec. 2).
* Sized by ngspice runs of the paper bench (flow/paper_bench.py; 1 pF, 1 MHz) on the
* schematic and on Magic extractions of bslice layouts; w is the total width over ng fingers.
* Finger limits: nmos <= 0.60u, pmos <= 0.90u, none below Act.a (0.15u); a finger below one
* contact's Activ (0.30u) is drawn as a dog-bone. Round 4 (reports/ls_up_x1_paper.md, Sizing,
* rounds 3 and 4): the keepers MP3 (L 2.2u), MP2 (L 0.9u) and MP4 (L 0.75u) are narrow
* (0.15u) so that their fights with MN1 and MN3+MN2, which last as long as the slow edges of
* X, cost little; MN1 4 fingers sharpen n2's fall (less MI2 crowbar); MI2 n 2.4u/4, p 3.6u/4.
.SUBCKT ls_up_x1 A X VDD VDDH VSS
*.PININFO A:I X:O VDD:B VDDH:B VSS:B
MI1N n1 A VSS VSS sg13_lv_nmos m=1 w=0.30u l=130.00n ng=1
MI1P n1 A VDD VDD sg13_lv_pmos m=1 w=0.50u l=130.00n ng=1
MN1 n2 A VSS VSS sg13_hv_nmos m=1 w=2.40u l=450.00n ng=4
MN3 n4 n1 m VSS sg13_hv_nmos m=1 w=1.80u l=450.00n ng=3
MN2 m X VSS VSS sg13_hv_nmos m=1 w=0.60u l=445.00n ng=1
MP1 n2 n4 VDDH VDDH sg13_hv_pmos m=1 w=0.90u l=450.00n ng=1
MP2 n4 n2 VDDH VDDH sg13_hv_pmos m=1 w=0.30u l=900.00n ng=1
MP4 n4 X VDDH VDDH sg13_hv_pmos m=1 w=0.30u l=750.00n ng=1
MP3 n2 X VDDH VDDH sg13_hv_pmos m=1 w=0.30u l=2200.00n ng=1
MI2N X n2 VSS VSS sg13_hv_nmos m=1 w=2.40u l=450.00n ng=4
MI2P X n2 VDDH VDDH sg13_hv_pmos m=1 w=3.60u l=450.00n ng=4
.ENDS
