* ls_dn_x1 (candidate, not shipped): the KSF circuit (Kursun/Secareanu/Friedman, Sec. 2)
* turned around for 3.3 V -> 1.2 V: input inverter I1 (MI1N/MI1P) on VDDH, N1-N3 hv where a
* gate or drain sees a 3.3 V node, P1-P4, N2 and the output inverter I2 lv on VDD; plus MCP,
* a thick-oxide PMOS capacitor from n1 to VDDH. The sizes of the case
* tests/cases/ls_dn_x1_ksf.cdl (a layout test) are not these.
* Sized like cells/ls_dn_x1.cdl (the shipped inverter pair): paper bench (flow/paper_bench.py,
* 1 MHz, 1 pF and 15 pF, mos_tt and mos_ss, sg13g2_LevelDown's core in the same deck), a
* throwaway safe-operating deck (mos_ff, 1.32/3.6 V, -40 and 125 C, 25 ps ramps), bslice
* layout first and fingers as drawn; the output inverter is close to the shipped cell's
* (MI2P 4.8 um: at 5.4 um today's placer finds no placement within 60 sites, BS-301).
* - A's 25 ps edge couples through I1 onto n1, which only MN3's gate loads: without MCP n1
*   overshoots 0.43 V past the rails (MI1P |Vds| 4.03 V, limit 3.96); MCP (0.6 um) brings it
*   to 3.89 V. A longer I1 makes it worse (L 1.0 um: 5.29 V): the overshoot ends when I1
*   conducts.
* - n1's rise couples through MN3 onto n4 (MP1's gate) and A's edge through MN1 onto n2:
*   MN1 and MN3 at 0.6 um, MP1 2.0 um keep the lv peak at 1.52 V (MP1, limit 1.65).
* Schematic figures (reports/ls_dn_x1_paper.md names the runs): delay 736 ps tt / 885 ps ss
* at 1 pF, 8557 / 10462 ps at 15 pF; internal power 0.118 / 0.109 uW at 1 pF, 0.401 / 0.330
* uW at 15 pF (the keeper MP3 fights MN1 for the whole slow rise of X); 22 sites.
.SUBCKT ls_dn_x1 A X VDD VDDH VSS
*.PININFO A:I X:O VDD:B VDDH:B VSS:B
MI1N n1 A VSS VSS sg13_hv_nmos m=1 w=0.30u l=450.00n ng=1
MI1P n1 A VDDH VDDH sg13_hv_pmos m=1 w=0.30u l=400.00n ng=1
MCP VDDH n1 VDDH VDDH sg13_hv_pmos m=1 w=0.60u l=400.00n ng=1
MN1 n2 A VSS VSS sg13_hv_nmos m=1 w=0.60u l=450.00n ng=1
MN3 n4 n1 m VSS sg13_hv_nmos m=1 w=0.60u l=450.00n ng=1
MN2 m X VSS VSS sg13_lv_nmos m=1 w=0.60u l=130.00n ng=1
MP1 n2 n4 VDD VDD sg13_lv_pmos m=1 w=2.00u l=130.00n ng=4
MP2 n4 n2 VDD VDD sg13_lv_pmos m=1 w=0.15u l=130.00n ng=1
MP4 n4 X VDD VDD sg13_lv_pmos m=1 w=0.15u l=130.00n ng=1
MP3 n2 X VDD VDD sg13_lv_pmos m=1 w=0.15u l=130.00n ng=1
MI2N X n2 VSS VSS sg13_lv_nmos m=1 w=4.20u l=130.00n ng=7
MI2P X n2 VDD VDD sg13_lv_pmos m=1 w=4.80u l=130.00n ng=6
.ENDS
