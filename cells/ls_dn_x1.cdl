* ls_dn_x1: 3.3 V -> 1.2 V level shifter (down, HL), one bit a slice: an hv inverter on VDD
* (MI1N/MI1P, thick oxide, gate on the 3.3 V input A) drives node n1, which swings 0-VDD and
* is the only node an lv gate sees; an lv inverter on VDD (MI2N/MI2P) drives X. VDDH is a
* port (the slice's 3.3 V track) that touches no device. No thin-oxide gate sees A.
* Sized on this schematic with the paper bench (flow/paper_bench.py: 1 MHz, 50 ps edges,
* 1 pF and 15 pF on X, mos_tt and mos_ss, the core of the kit's sg13g2_LevelDown in the same
* deck) and a throwaway safe-operating deck (mos_ff, 1.32/3.6 V, -40 and 125 C, A 0-1-0-1-0
* with 25 ps ramps), each candidate laid out by bslice first and simulated with its fingers
* as drawn (w is the total width over ng fingers). What sets the sizes:
* - A's edge couples through the hv inverter's gate-drain and gate-channel charge onto n1
*   (above VDD when A rises, below 0 when it falls); the lv gates are n1's load, so the
*   ratio of hv width to lv gate width sets the lv peak. MI1N is the hv model's least width
*   (0.30 um); MI1P 2.0 um is as wide as the 1.65 V limit leaves room for (2.4 um: 1.61 V,
*   kit core's 4.65 um: 1.98 V).
* - MI1P pulls n1 up with only VDD on its gate, so X's fall is the slow edge; MI2N is made
*   wide against MI2P (4.2 against 5.4 um) to lower the lv inverter's threshold.
* - 20 sites: MI2N in 8 fingers of 0.525 um keeps the NMOS lane low enough for MI2P and MI1P
*   in their lanes (5 to 7 fingers: 24 to 25 sites).
* Schematic figures (reports/ls_dn_x1_paper.md names the runs): delay 845 ps tt / 1049 ps ss
* at 1 pF, 7604 / 9485 ps at 15 pF; internal power 0.053 / 0.049 uW at 1 pF, 0.054 / 0.051
* uW at 15 pF (kit core in the same decks: 842 / 1050 ps, 9218 / 11509 ps; 0.054 / 0.055 uW);
* lv peak 1.553 V (MI2P, 125 C), hv peak 3.600 V; static current passes at tt ss ff sf fs.
.SUBCKT ls_dn_x1 A X VDD VDDH VSS
*.PININFO A:I X:O VDD:B VDDH:B VSS:B
MI1N n1 A VSS VSS sg13_hv_nmos m=1 w=0.30u l=450.00n ng=1
MI1P n1 A VDD VDD sg13_hv_pmos m=1 w=2.00u l=400.00n ng=2
MI2N X n1 VSS VSS sg13_lv_nmos m=1 w=4.24u l=130.00n ng=8
MI2P X n1 VDD VDD sg13_lv_pmos m=1 w=6.00u l=130.00n ng=8
.ENDS
