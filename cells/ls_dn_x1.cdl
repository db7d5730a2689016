* ls_dn_x1: 3.3 V -> 1.2 V level shifter (down, HL), one bit a slice: an hv inverter on VDD
* (MI1N/MI1P, thick oxide, gate on the 3.3 V input A) drives node n1, which swings 0-VDD and
* is the only node an lv gate sees; an lv inverter on VDD (MI2N/MI2P) drives X. VDDH is a
* port (the slice's 3.3 V track) that touches no device. No thin-oxide gate sees A.
* Sized on this schematic with the paper bench (flow/paper_bench.py: 1 MHz, 50 ps edges,
* 1 pF and 15 pF on X, mos_tt and mos_ss, the core of the kit's sg13g2_LevelDown in the same
* deck) and the safe-operating stimulus of spec [soa] (mos_ff, 1.32/3.6 V, -40 and 125 C,
* A 0-1-0-1-0 with 25 ps ramps), each candidate laid out by bslice first and simulated with
* its fingers as drawn (w is the total width over ng fingers). What sets the sizes:
* - A's edge couples through the hv inverter's gate-drain and gate-channel charge onto n1
*   (above VDD when A rises, below 0 when it falls); the lv gates are n1's load, so the
*   ratio of hv width to lv gate width sets the lv peak. MI1N is the hv model's least width
*   (0.30 um). A wider MI1P speeds X's fall but raises the peak (with MI2 4.2/5.4 um: MI1P
*   2.0 um 1.55 V, 2.4 um 1.59 V; the kit core's sizes 1.98 V) and the width (2.2 um: 23
*   sites, 2.4 um: 22).
* - MI1P pulls n1 up with only VDD on its gate, so X's fall is the slow edge; MI2N is wide
*   against MI2P to lower the lv inverter's threshold. MI2P 6.0 um (not 5.4) is 15 ps
*   faster at 1 pF and 450 ps at 15 pF in the same 20 sites, for 0.002 uW.
* - 20 sites: MI2N in 8 fingers of 0.53 um keeps the NMOS lane low enough for MI2P and MI1P
*   (5 to 7 fingers: 24 to 25 sites). Fingers are whole multiples of 10 nm: 0.525 um fingers
*   put Cont and Metal1 off the kit's 5 nm grid (kit DRC Offgrid).
* Schematic figures (reports/ls_dn_x1_paper.md names the runs; max step 0.01 ns): delay
* 830 ps tt / 1031 ps ss at 1 pF, 7156 / 8930 ps at 15 pF; internal power 0.047 / 0.044 uW
* at 1 pF, 0.047 / 0.045 uW at 15 pF (kit core in the same decks: 840 / 1048 ps, 9218 /
* 11508 ps; 0.056 / 0.054 uW at 1 pF); peaks (flow.soa_check) lv 1.539 V (MI2P, limit 1.65),
* hv 3.600 V (limit 3.96); static current passes at tt ss ff sf fs.
.SUBCKT ls_dn_x1 A X VDD VDDH VSS
*.PININFO A:I X:O VDD:B VDDH:B VSS:B
MI1N n1 A VSS VSS sg13_hv_nmos m=1 w=0.30u l=450.00n ng=1
MI1P n1 A VDD VDD sg13_hv_pmos m=1 w=2.00u l=400.00n ng=2
MI2N X n1 VSS VSS sg13_lv_nmos m=1 w=4.24u l=130.00n ng=8
MI2P X n1 VDD VDD sg13_lv_pmos m=1 w=6.00u l=130.00n ng=8
.ENDS
