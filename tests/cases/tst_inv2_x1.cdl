* tst_inv2_x1: a made-up cell for the generator's tests, not a product: an lv inverter on
* VDD feeding an hv inverter on VDDH (no level shifting: the hv PMOS is never fully off).
* MP2's 2.0 um finger is wider than the PMOS lane: the planner folds it.
.SUBCKT tst_inv2_x1 A Y VDD VDDH VSS
MN1 m A VSS VSS sg13_lv_nmos m=1 w=0.40u l=0.13u ng=1
MP1 m A VDD VDD sg13_lv_pmos m=1 w=0.60u l=0.13u ng=1
MN2 Y m VSS VSS sg13_hv_nmos m=1 w=1.20u l=0.45u ng=2
MP2 Y m VDDH VDDH sg13_hv_pmos m=1 w=2.00u l=0.45u ng=1
.ENDS
