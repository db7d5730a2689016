* ls_dlat_x1: level-shifting D latch. D is a 1.2 V input (VDD), CLK and Q are 3.3 V (VDDH).
* Transparent while CLK is high (like the kit's sg13g2_dlhq_1 with GATE = CLK). D goes through the
* KSF level shifter of ls_up_x1 (output inverter MXN/MXP onto internal net x), then a 3.3 V latch of
* hv devices: clock inverters CLK->clkb->clkbb, input clocked inverter x->qi (MTP1/MTP2/MTN2/MTN1),
* inverter qi->qb (MBN/MBP), weak clocked feedback qb->qi (MFP1/MFP2/MFN2/MFN1), output qi->Q
* (MON/MOP, the same size as ls_up_x1's MI2N/MI2P).
* Sized by ngspice-45 runs of this schematic with the kit models (cornerMOSlv/cornerMOShv.lib),
* typ mos_tt 1.2/3.3 V 25 C, slow mos_ss 1.08/3.0 V 125 C, fast mos_ff 1.32/3.6 V -40 C; 0.1 ns
* (10-90 %) input edges; Q loaded with 1 pF (and checked with 0.001 pF); decks of the sizing session,
* 2026-12-17, not kept in the repository (reports/ls_dlat_x1_sizing.md gives the figures and the
* variants tried). Sign-off figures: the Liberty's (extracted netlist) and reports/ls_dlat_x1_paper.md.
* Sizing runs' figures (with MXN/MXP at 0.6u/0.9u, before the change below), 1 pF, typ / slow / fast (ns): D->Q rise 2.80 / 4.46 / 1.92, fall 2.14 / 3.13 / 1.56;
* CLK->Q rise 2.57 / 4.02 / 1.79, fall 1.76 / 2.58 / 1.32.
* Setup / hold against CLK falling at typ, D rise 0.32 / -0.32 ns, D fall 0.58 / -0.58 ns.
* Minimum CLK-high pulse at typ 0.14 ns (writing 1) and 0.19 ns (writing 0).
* Static power in all six held states (.op): 0.02-0.03 nW typ, at most 0.68 nW slow.
* CLK input about 1.5 fF (charge drawn on a CLK rising edge / VDDH).
* Every finger lies in its kit model's valid range. Total width 24.5 um (unsized draft 22.7 um).
* Sizes: MTP1/MTP2 1.2u in 2 fingers (draft 0.9u). This is the write margin of the weak side. With
* the feedback clock devices tied on, the loop opened and qb held at the old rail, the draft's
* pull-up reached 1.18 V at slow, below the qb trip point of 1.27 V. The sized one reaches 2.13 V.
* With the loop closed and the feedback tied on, D->Q fall at slow is 4.74 ns for the draft and
* 3.41 ns now. qi's rise is also faster in normal operation (D->Q fall -0.12 ns typ).
* MFN1 has L 0.6 (draft 0.45), which weakens the feedback pull-down without loading a clock net. MCP is 0.3u L 0.40 (draft 0.6u L 0.45): CLK capacitance drops from
* 2.2 to 1.5 fF, CLK->Q is unchanged (the CLK-rise path uses MCN and MCCP), and setup and minimum
* pulse are shorter. The other feedback devices and MBN/MBP stay at the hv minimum.
* MXN/MXP 1.2u/1.8u in 2 fingers (sizing runs: 0.6u/0.9u): the safe-operating check (flow/soa_check.py,
* mos_ff 3.6 V, -40 and 125 C) of the schematic at 0.02 ns found n2 kicked 0.45 V past VDDH by D's
* edge through MN1 (MP1 |Vds| 4.046 V over the hv limit 3.96 V); the larger inverter loads n2 and
* passes (MFP2 |Vds| 3.950 V). On the extracted layout the CLK wiring couples ~2.6 fF into clkb and
* the floating feedback-stack nodes are kicked too: at a 0.02 ns CLK edge MFN2 |Vds| reaches 3.960 V
* (a margin of 0), at 0.05 ns 3.937 V; the recipe's slews start at 0.05 ns (README, ls_dlat_x1).
* The KSF stage is ls_up_x1's unchanged. The feedback is clocked, so apart from the clock-edge
* overlap nothing fights in normal operation.
*.PININFO D:I CLK:I Q:O VDD:B VDDH:B VSS:B
.SUBCKT ls_dlat_x1 D CLK Q VDD VDDH VSS
MI1N n1 D VSS VSS sg13_lv_nmos m=1 w=0.30u l=130.00n ng=1
MI1P n1 D VDD VDD sg13_lv_pmos m=1 w=0.50u l=130.00n ng=1
MN1 n2 D VSS VSS sg13_hv_nmos m=1 w=2.40u l=450.00n ng=4
MN3 n4 n1 m VSS sg13_hv_nmos m=1 w=2.40u l=450.00n ng=4
MN2 m x VSS VSS sg13_hv_nmos m=1 w=1.20u l=450.00n ng=2
MP1 n2 n4 VDDH VDDH sg13_hv_pmos m=1 w=0.90u l=450.00n ng=1
MP2 n4 n2 VDDH VDDH sg13_hv_pmos m=1 w=0.30u l=900.00n ng=1
MP4 n4 x VDDH VDDH sg13_hv_pmos m=1 w=0.30u l=750.00n ng=1
MP3 n2 x VDDH VDDH sg13_hv_pmos m=1 w=0.30u l=3000.00n ng=1
MXN x n2 VSS VSS sg13_hv_nmos m=1 w=1.20u l=450.00n ng=2
MXP x n2 VDDH VDDH sg13_hv_pmos m=1 w=1.80u l=450.00n ng=2
MCN clkb CLK VSS VSS sg13_hv_nmos m=1 w=0.30u l=450.00n ng=1
MCP clkb CLK VDDH VDDH sg13_hv_pmos m=1 w=0.30u l=400.00n ng=1
MCCN clkbb clkb VSS VSS sg13_hv_nmos m=1 w=0.30u l=450.00n ng=1
MCCP clkbb clkb VDDH VDDH sg13_hv_pmos m=1 w=0.60u l=450.00n ng=1
MTN1 t1 x VSS VSS sg13_hv_nmos m=1 w=0.60u l=450.00n ng=1
MTN2 qi clkbb t1 VSS sg13_hv_nmos m=1 w=0.60u l=450.00n ng=1
MTP1 t2 x VDDH VDDH sg13_hv_pmos m=1 w=1.20u l=450.00n ng=2
MTP2 qi clkb t2 VDDH sg13_hv_pmos m=1 w=1.20u l=450.00n ng=2
MBN qb qi VSS VSS sg13_hv_nmos m=1 w=0.30u l=450.00n ng=1
MBP qb qi VDDH VDDH sg13_hv_pmos m=1 w=0.30u l=400.00n ng=1
MFN1 f1 qb VSS VSS sg13_hv_nmos m=1 w=0.30u l=600.00n ng=1
MFN2 qi clkb f1 VSS sg13_hv_nmos m=1 w=0.30u l=450.00n ng=1
MFP1 f2 qb VDDH VDDH sg13_hv_pmos m=1 w=0.30u l=400.00n ng=1
MFP2 qi clkbb f2 VDDH sg13_hv_pmos m=1 w=0.30u l=400.00n ng=1
MON Q qi VSS VSS sg13_hv_nmos m=1 w=2.40u l=450.00n ng=4
MOP Q qi VDDH VDDH sg13_hv_pmos m=1 w=3.60u l=450.00n ng=4
.ENDS
