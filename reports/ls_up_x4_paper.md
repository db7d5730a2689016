# ls_up_x4 against the paper's bench

Circuit: KSF (Kursun, Secareanu, Friedman, Sec. 2) with four times ls_up_x1's output inverter
(split in halves, MI2Na/b and MI2Pa/b) and a front end sized for it, netlist
`cells/ls_up_x4.cdl`; the sizing record is `reports/ls_up_x4_sizing.md` (schematic, 1 and 4 pF).
Bench: `flow/paper_bench.py`, the same as `reports/ls_up_x1_paper.md` (paper Sec. 3 method):
1 MHz 50 % square wave on A, 1.2 V swing, 50 ps edges; 1 pF on X; VDD 1.2 V, VDDH 3.3 V,
27 C; the kit's `sg13g2_LevelUp` (an x1-drive cell; the kit has no stronger one) in the
same deck. Delay: 50 % A to 50 % X, mean of t_LH and t_HL; internal power: the cell's VDD and
VDDH power less C*VDDH^2*f.

<!-- extracted:begin (python -m flow.paper_bench --report) -->
## Extracted layout (paper bench, first form)

Written by `python -m flow.paper_bench --report --cell ls_up_x4`, commit ea9dadf, 2026-12-17, 8 cores (two ngspice at once; re-run it after a layout change; tests/test_31_paper_recheck.py re-simulates every row with its own bench (tests/paper_recheck.py, apart from this one) and holds every figure of this section to it).
Netlist: `build/ext/ls_up_x4.spice` (Magic, devices + C, 65 devices) of `build/lib/gds/ls_up_x4.gds`. The bench (1 MHz, 1 pF, 50 ps edges, VDD 1.2 V, VDDH 3.3 V, 27 C, Gear, max step 0.1 ns); sg13g2_LevelUp is the kit io SPICE in the same deck; the Magic-extracted kit cell (same extraction flow, from the kit GDS) runs alone in its own deck.

| corner | cell | t_LH (ps) | t_HL (ps) | delay (ps) | P_VDD (uW) | P_VDDH (uW) | P total (uW) | P internal (uW) | efficiency | X low / high (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| mos_tt | ls_up_x4 (extracted) | 942.0 | 1242.5 | 1092.2 | 0.0060 | 12.8324 | 12.8383 | 1.9483 | 84.82 % | 0.000 / 3.300 |
| mos_tt | sg13g2_LevelUp | 2662.2 | 2386.8 | 2524.5 | 0.0171 | 11.3662 | 11.3833 | 0.4933 | 95.67 % | 0.000 / 3.300 |
| mos_tt | sg13g2_LevelUp (Magic-extracted) | 2776.9 | 2555.7 | 2666.3 | 0.0219 | 11.4874 | 11.5092 | 0.6192 | 94.62 % | 0.000 / 3.300 |
| mos_ss | ls_up_x4 (extracted) | 1164.7 | 1518.6 | 1341.7 | 0.0068 | 12.7532 | 12.7600 | 1.8700 | 85.35 % | 0.000 / 3.300 |
| mos_ss | sg13g2_LevelUp | 3278.0 | 2773.0 | 3025.5 | 0.0164 | 11.3556 | 11.3721 | 0.4821 | 95.76 % | 0.000 / 3.300 |
| mos_ss | sg13g2_LevelUp (Magic-extracted) | 3436.5 | 2984.7 | 3210.6 | 0.0221 | 11.4839 | 11.5060 | 0.6160 | 94.65 % | 0.000 / 3.300 |

| cell | outline | W x H (um) | area (um^2) | total transistor W (um) |
|---|---|---|---|---|
| ls_up_x4 | LEF SIZE (build/lib/lef) | 23.520 x 7.560 | 177.81 | 43.90 (extracted, 65 devices) |
| ls_up_x4 | GDS bbox of all layers | 23.550 x 8.000 | 188.40 | |
| sg13g2_LevelUp | GDS bbox of all layers (it has no prBoundary) | 4.750 x 20.040 | 95.19 | 17.70 (io SPICE, 8 devices) |

sg13g2_LevelUp has no LEF and no prBoundary: its outline is the bounding box of all its shapes in `libs.ref/sg13g2_io/gds/sg13g2_io.gds` (NWell and ThickGateOx overhang the Activ/Metal1 extent; in the io ring it sits inside a pad cell). The ls_up_x4 rows give its LEF SIZE and, like for like, its own GDS bbox.

At mos_tt the extracted ls_up_x4 is 0.43x the kit cell's delay (io SPICE) and 3.95x its internal power, in 1.87x its area (LEF SIZE vs kit bbox) and 2.48x its transistor width.
<!-- extracted:end -->
