# ls_dlat_x1 against the paper's bench (latch)

Circuit: `cells/ls_dlat_x1.cdl`, a level-shifting D latch. D (1.2 V core) goes through an lv
inverter and the KSF converter of ls_up_x1 (Kursun, Secareanu, Friedman, Sec. 2) to x, a 3.3 V
node; a clocked inverter, enabled while CLK is high, drives qi from x; qi's inverter qb and a
second clocked inverter, enabled while CLK is low, hold qi; the output inverter gives Q = IQ.
CLK is a 3.3 V clock (buffered to clkb, clkbb inside the cell); every device after the KSF
input stage is hv. The figures below are those of the extracted layout of the sized cell
(reports/ls_dlat_x1_sizing.md); `python -m flow.paper_bench --report --cell ls_dlat_x1`
rewrites them after any resizing.

Reference: the kit has no level-shifting latch, so the bench runs the kit cells that do the
job together: `sg13g2_dlhq_1` (core 1.2 V latch, transparent while GATE is high; stdcell
SPICE `libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice`) whose Q drives `sg13g2_LevelUp`
(io SPICE `libs.ref/sg13g2_io/spice/sg13g2_io.spi`), whose output carries the 1 pF. A third
row is the same pair with the Magic-extracted LevelUp (from the kit GDS, the flow's own
extraction); dlhq_1 is always the kit's schematic SPICE.

Bench: `flow/paper_bench.py`, the paper's Sec. 3 method (1 MHz square wave on the input, 1 pF
on the output, delay 50 %-50 %, power from the cell's own supplies, internal power = total
less C*V^2*f) taken over to a latch, all cells side by side in each deck, each with its own
sources, VDD 1.2 V, VDDH 3.3 V, 27 C, Gear integration, 50 ps edges:

- Paper deck (D->Q delay and power): the clock is held high, so both latches are
  transparent (our CLK at 3.3 V, dlhq_1's GATE at 1.2 V), and D is the 1 MHz square wave.
  Delay: 50 % D to 50 % of the loaded output, mean of its rising and falling delays. Power:
  average over the second full D cycle from the cell's VDD and VDDH sources (the pair:
  dlhq_1 and LevelUp share one VDD source, LevelUp alone draws VDDH); internal power = that
  less C*VDDH^2*f = 10.89 uW. The D source's and the held clock source's power are not in the
  total. Max step 0.1 ns, as the combinational reports.
- CLK->Q deck: the clock falls, D takes its new value while the clock is low, the clock rises
  15 ns after it fell; 50 % clock to 50 % output, Q rising and falling. The deck refuses a cell
  that did not start on the old value, did not hold it while the clock was low, or did not
  end on the new one. Max step 10 ps.
- Setup and hold against the clock's falling edge, for D rising and D falling: a bisection of
  the bench's own (criterion in the section below; it is not the characteriser's, which also
  bounds the D->Q push-out to 1.10x, so these are not the Liberty's figures). For the pairs the
  latch is dlhq_1, so their setup and hold are dlhq_1's with its GATE at 1.2 V; both dlhq_1's Q
  and LevelUp's output must meet the criterion.
- Area: our LEF SIZE (`build/lib/lef/ls_dlat_x1.lef`) and GDS bbox; dlhq_1's LEF SIZE from the
  kit's `sg13g2_stdcell.lef`; LevelUp's GDS bbox (it has no LEF or prBoundary).

The section below is written by `python -m flow.paper_bench --report --cell ls_dlat_x1`; it
names its commit, date and run folders. It ran with the process pinned to one core
(`taskset -c 0`) and one ngspice at a time; the run times it gives are for that.

## What was and was not run

- Run: mos_tt and mos_ss at 1.2 / 3.3 V, 27 C, 1 pF, on the extracted layout; the kit
  pair from schematic SPICE and with the Magic-extracted LevelUp.
- Not run: the other MOS corners (ff, sf, fs), our schematic (`python -m flow.paper_bench
  cells/ls_dlat_x1.cdl --subckt ls_dlat_x1 --corner mos_tt` runs it: the paper, CLK->Q and
  constraint decks), other loads, supply or temperature corners.
- Not measured: power with the clock toggling (the paper's method toggles the data input; our
  3.3 V clock and the level shifter that makes it, one for many bits, are in no figure here),
  minimum clock pulse width, maximum full-swing frequency, mismatch.
- dlhq_1 is not extracted (kit schematic SPICE only); the pair's area is the sum of two kit
  outlines, not a placed pair.

<!-- extracted:begin (python -m flow.paper_bench --report) -->
## Extracted layout (paper bench, latch)

Written by `python -m flow.paper_bench --report --cell ls_dlat_x1`, commit e325251-dirty, 2026-12-17, 8 cores (one ngspice at a time; re-run it after a layout change; tests/test_31_paper_recheck.py re-simulates every row with its own bench (tests/paper_recheck.py, apart from this one) and holds every figure of this section to it).
Netlist: `build/ext/ls_dlat_x1.spice` (Magic, devices + C, 44 devices) of `build/lib/gds/ls_dlat_x1.gds`; sg13g2_dlhq_1 + sg13g2_LevelUp: the kit's sg13g2_dlhq_1 (stdcell SPICE, its GATE on a 1.2 V clock) whose Q drives sg13g2_LevelUp (io SPICE); the third row is the same pair with the Magic-extracted sg13g2_LevelUp (from the kit GDS, same extraction flow). All three are in every deck, each with its own sources; VDD 1.2 V, VDDH 3.3 V, 27 C, Gear, 1 pF on Q (on LevelUp's output for the pairs), 50 ps edges.

- delay: the paper deck, CLK held high (transparent; CLK at 3.3 V, GATE at 1.2 V), D a 1 MHz square wave; 50 % D to 50 % Q, mean of Q rising (t_LH) and falling (t_HL); max step 0.1 ns.
- power: that deck's second full D cycle, drawn from the cell's VDD and VDDH sources (the pair: sg13g2_dlhq_1 and LevelUp on one VDD source, LevelUp on VDDH); internal = total - C*VDDH^2*f (10.89 uW). The D and clock sources' power is not in the total.
- CLK->Q: D takes its new value while the clock is low, then the clock rises; 50 % clock to 50 % Q; one deck, max step 10 ps.
- setup / hold (against the clock's falling edge, per D direction): setup: the least s = t(CLK 50 %) - t(D 50 %) at which every observed output ends (40 ns after the clock's falling edge) within 10% of its swing of the new value's rail; hold: the least s = t(D 50 %) - t(CLK 50 %) at which every observed output never leaves its old rail by more than 10% of its swing and ends there. Observed outputs: the cell's Q; for the kit pair both sg13g2_dlhq_1's Q and LevelUp's output. Bisection: brackets -3 to 7 ns (setup) and -7 to 3 ns (hold), both ends checked, then 12 halvings (resolution 2.4 ps), the passing end given; one deck a step, all cells and cases in it; max step 10 ps. The pairs' setup and hold are sg13g2_dlhq_1's (GATE at 1.2 V): LevelUp only follows its Q.

mos_tt: run folder `runs/paper_report_ext_ls_dlat_x1_mos_tt`, paper deck 20 s, CLK->Q deck 11 s, 13 constraint decks 409 s.

| corner | cell | D->Q t_LH (ps) | D->Q t_HL (ps) | delay (ps) | CLK->Q rise (ps) | CLK->Q fall (ps) | CLK->Q (ps) | setup D rise (ps) | setup D fall (ps) | hold D rise (ps) | hold D fall (ps) | P_VDD (uW) | P_VDDH (uW) | P total (uW) | P internal (uW) | Q low / high (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| mos_tt | ls_dlat_x1 (extracted) | 3195.6 | 2825.4 | 3010.5 | 3036.2 | 2081.7 | 2558.9 | 381.3 | 1096.7 | -378.9 | -1094.2 | 0.0088 | 12.2423 | 12.2510 | 1.3610 | 0.000 / 3.300 |
| mos_tt | sg13g2_dlhq_1 + sg13g2_LevelUp | 2953.6 | 2602.5 | 2778.0 | 2929.7 | 2584.7 | 2757.2 | 95.7 | 42.0 | -93.3 | -39.6 | 0.0853 | 11.3694 | 11.4547 | 0.5647 | 0.000 / 3.300 |
| mos_tt | sg13g2_dlhq_1 + sg13g2_LevelUp (Magic-extracted) | 3113.0 | 2788.9 | 2950.9 | 3086.0 | 2771.6 | 2928.8 | 95.7 | 42.0 | -93.3 | -39.6 | 0.0979 | 11.4997 | 11.5976 | 0.7076 | 0.000 / 3.300 |

D to sg13g2_dlhq_1's own Q (rise / fall, inside the pairs' D->Q delay): sg13g2_dlhq_1 + sg13g2_LevelUp: 219.6 / 196.4 ps; sg13g2_dlhq_1 + sg13g2_LevelUp (Magic-extracted): 230.0 / 203.3 ps.

mos_ss: run folder `runs/paper_report_ext_ls_dlat_x1_mos_ss`, paper deck 19 s, CLK->Q deck 12 s, 13 constraint decks 303 s.

| corner | cell | D->Q t_LH (ps) | D->Q t_HL (ps) | delay (ps) | CLK->Q rise (ps) | CLK->Q fall (ps) | CLK->Q (ps) | setup D rise (ps) | setup D fall (ps) | hold D rise (ps) | hold D fall (ps) | P_VDD (uW) | P_VDDH (uW) | P total (uW) | P internal (uW) | Q low / high (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| mos_ss | ls_dlat_x1 (extracted) | 3861.6 | 3383.1 | 3622.3 | 3630.5 | 2434.1 | 3032.3 | 461.9 | 1370.1 | -459.5 | -1367.7 | 0.0089 | 12.2113 | 12.2202 | 1.3302 | 0.000 / 3.300 |
| mos_ss | sg13g2_dlhq_1 + sg13g2_LevelUp | 3640.3 | 3038.9 | 3339.6 | 3609.9 | 3019.7 | 3314.8 | 115.2 | 46.9 | -112.8 | -44.4 | 0.0816 | 11.3626 | 11.4442 | 0.5542 | 0.000 / 3.300 |
| mos_ss | sg13g2_dlhq_1 + sg13g2_LevelUp (Magic-extracted) | 3845.5 | 3274.0 | 3559.8 | 3817.2 | 3260.8 | 3539.0 | 115.2 | 46.9 | -112.8 | -44.4 | 0.0925 | 11.4922 | 11.5847 | 0.6947 | 0.000 / 3.300 |

D to sg13g2_dlhq_1's own Q (rise / fall, inside the pairs' D->Q delay): sg13g2_dlhq_1 + sg13g2_LevelUp: 265.5 / 230.8 ps; sg13g2_dlhq_1 + sg13g2_LevelUp (Magic-extracted): 275.7 / 244.2 ps.

| cell | outline | W x H (um) | area (um^2) | total transistor W (um) |
|---|---|---|---|---|
| ls_dlat_x1 | LEF SIZE (build/lib/lef) | 17.280 x 7.560 | 130.64 | 24.50 (extracted, 44 devices) |
| ls_dlat_x1 | GDS bbox of all layers | 17.310 x 8.000 | 138.48 | |
| sg13g2_dlhq_1 | kit LEF SIZE (sg13g2_stdcell.lef) | 8.160 x 3.780 | 30.84 | 13.43 (stdcell SPICE, 18 devices) |
| sg13g2_LevelUp | GDS bbox of all layers (it has no prBoundary) | 4.750 x 20.040 | 95.19 | 17.70 (io SPICE, 8 devices) |
| sg13g2_dlhq_1 + sg13g2_LevelUp | sum of the two | | 126.03 | 31.13 |

sg13g2_LevelUp has no LEF and no prBoundary: its outline is the bounding box of all its shapes in `libs.ref/sg13g2_io/gds/sg13g2_io.gds`. The pair's area is the sum of two outlines, not of a placed pair. The pair's clock is the 1.2 V core clock; ls_dlat_x1's CLK is a 3.3 V clock, whose level shifter (one for many bits) is in neither figure.

At mos_tt the extracted ls_dlat_x1 is 1.08x the kit pair's D->Q delay (schematic SPICE), 0.93x its CLK->Q delay and 2.41x its internal power, in 1.04x the two kit outlines' area and 0.79x their transistor width.
<!-- extracted:end -->
