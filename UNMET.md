# What is not met

The one list of what the release wants and does not have: figures short of their target,
cells, drives and methods not yet built, phase 2, the damaged copies no check catches yet, and
known misses. No release is cut while it holds a row; a row is deleted in the commit that meets
or builds it. Each row starts with its key; a test case that fails stays in as a strict xfail
whose reason names its `miss-` row (tests/unmet.py reads this file, test_01 holds the tests to it).

## Figures short of their target

| key | figure | target | measured now | command |
|---|---|---|---|---|
| `fig-ls_up_x1-internal-power` | ls_up_x1 internal power, extracted, 1 pF, 1 MHz, mos_tt | <= sg13g2_LevelUp's in the same deck (0.49 uW) | 0.80 uW (1.63x), keepers at the hv model's least width 0.30 um | `PDK=ihp-sg13g2 .venv/bin/python -m flow.paper_bench --report` (reports/ls_up_x1_paper.md) |
| `fig-ls_dn_x1-delay` | ls_dn_x1 delay, extracted, 1 pF, 1 MHz, mos_tt / mos_ss | <= the sg13g2_LevelDown core's in the same deck (840 / 1048 ps) | 1031 / 1296 ps (1.23x / 1.24x); X's fall through MI1P, whose width the safe-operating limit holds down at the 0.02 ns slew (a 24-site sizing meets the delay with 0.014 V of margin and fails on its schematic; reports/ls_dn_x1_paper.md, "Sizing on the extracted layout") | `PDK=ihp-sg13g2 .venv/bin/python -m flow.paper_bench --report --cell ls_dn_x1` (reports/ls_dn_x1_paper.md) |
| `fig-ls_dn_x1-internal-power` | ls_dn_x1 internal power, extracted, 1 pF, 1 MHz, mos_tt | <= the sg13g2_LevelDown core's in the same deck (0.056 uW) | 0.075 uW (1.35x); 0.047 uW on the schematic: the wiring on n1 | `PDK=ihp-sg13g2 .venv/bin/python -m flow.paper_bench --report --cell ls_dn_x1` (reports/ls_dn_x1_paper.md) |
| `fig-ls_dlat_x1-internal-power` | ls_dlat_x1 internal power, extracted, 1 pF, D at 1 MHz with CLK high, mos_tt | <= sg13g2_dlhq_1 followed by sg13g2_LevelUp in the same deck (0.565 uW) | 1.361 uW (2.41x); mos_ss 1.330 against 0.554 uW | `PDK=ihp-sg13g2 .venv/bin/python -m flow.paper_bench --report --cell ls_dlat_x1` (reports/ls_dlat_x1_paper.md) |
| `fig-ls_dlat_x1-delay` | ls_dlat_x1 D->Q (CLK high), extracted, 1 pF, mos_tt / mos_ss | <= sg13g2_dlhq_1 + sg13g2_LevelUp in the same deck (2778 / 3340 ps) | 3011 / 3622 ps (1.08x / 1.08x); CLK->Q is 0.93x the pair's | as above |
| `fig-ls_dlat_x1-setup` | ls_dlat_x1 setup of D against CLK falling, the paper bench's criterion, mos_tt | <= the pair's (sg13g2_dlhq_1's: 96 / 42 ps, D rising / falling) | 381 / 1097 ps: D passes the KSF converter before the latch | as above |
| `fig-ls_dlat_x1-area` | ls_dlat_x1 area (LEF SIZE) | <= sg13g2_dlhq_1's LEF size plus sg13g2_LevelUp's GDS outline (126.03 um2) | 130.64 um2 (1.04x; 36 sites over a bound of 33) | as above |
| `fig-ci-cell-room` | `.ci/run` on 2 cores, fresh clone, other runs on the machine's other cores | within 60 min with room for the 10 to 20 cells the release asks for | 46 min 50 s for today's four cells (commit 18c9022, 2026-12-18, two other fresh-clone runs beside it: 47 min 5 s and 47 min 25 s); `make views` in that run 19.5 min for ls_dlat_x1, 1.2 (ls_dn_x1), 1.6 (ls_up_x1) and 4.9 min (ls_up_x4): 12.5 min to the hour (read from the slowest run) holds no second latch, about two cells of ls_up_x4's size | `CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a fresh clone (README, "The two commands") |

## Cells not built

Each waits for its schematic and recipe and then every check the registry cells pass (kit DRC
and LVS, extraction, characterisation, the routed block).

| key | cell | what it waits for besides |
|---|---|---|
| `cell-ls_icg_x2` | ls_icg_x2: clock gate, enable latched on the 1.2 V side, ANDed with the clock | lv series stacks and transmission gates in the routing model (an lv NAND2 into the KSF converter finds no placement within 80 sites today, BS-301); clock-gating checks in Liberty |
| `cell-ls_cmux2_x2` | ls_cmux2_x2: glitch-free 2:1 clock mux | lv stacks and latches in the routing model, as above; a glitch check on its switching |
| `cell-reset-latch` | a latch with reset | a reset pin in the latch kind (ls_dlat_x1's has none) and lv stacks |
| `cell-scan-clock-gate` | a clock gate with scan enable | `cell-ls_icg_x2` |
| `cell-clock-mux4` | a 4:1 clock mux | `cell-ls_cmux2_x2` |
| `cell-tap` | a tap slice: rails, VDDH track, ntap1 and ptap1, no device | a recipe with no device and no function |
| `cell-fill` | fill slices (1, 2, 4 sites) | a recipe with no device and no function |

## Drives not built

Today: ls_up_x1, ls_up_x4, ls_dn_x1, ls_dlat_x1. The others of x2, x4 and x8 are not drawn; the size sweep
that would show each is clean is not built, and a 1.5x output stage of ls_up_x1 is not clean
today (`gap-generator-off-grid`).

| key | drive | what it waits for |
|---|---|---|
| `drive-ls_up_x2` | ls_up_x2 | its sizing and the size sweep |
| `drive-ls_up_x8` | ls_up_x8 | its sizing and the size sweep (an x8 output stage is twice x4's fingers) |
| `drive-ls_dn_x2` | ls_dn_x2 | its sizing and the size sweep |
| `drive-ls_dn_x4` | ls_dn_x4 | its sizing and the size sweep |
| `drive-ls_dn_x8` | ls_dn_x8 | its sizing and the size sweep |
| `drive-ls_dlat_x2` | ls_dlat_x2 | its sizing and the size sweep |
| `drive-ls_dlat_x4` | ls_dlat_x4 | its sizing and the size sweep |
| `drive-ls_dlat_x8` | ls_dlat_x8 | its sizing and the size sweep |
| `drive-ls_icg_x4` | ls_icg_x4 | `cell-ls_icg_x2` |
| `drive-ls_icg_x8` | ls_icg_x8 | `cell-ls_icg_x2` |
| `drive-ls_cmux2_x4` | ls_cmux2_x4 | `cell-ls_cmux2_x2` |
| `drive-ls_cmux2_x8` | ls_cmux2_x8 | `cell-ls_cmux2_x2` |

## Methods not run

The paper's measurement method in full: delay and power efficiency over a 1-15 pF sweep, and the
greatest frequency at which the output still swings full at 1 pF, each beside the kit cell of
the same kind. Today flow.paper_bench runs one load a run (`--cload`, 1 MHz), and the reports
hold the 1 pF point (ls_dn_x1's also 15 pF); no run measures the full-swing frequency.

| key | cell | beside | what is missing |
|---|---|---|---|
| `method-ls_up_x1-paper` | ls_up_x1 | sg13g2_LevelUp | the 1-15 pF sweep with its efficiency, the full-swing frequency at 1 pF |
| `method-ls_up_x4-paper` | ls_up_x4 | sg13g2_LevelUp | the same |
| `method-ls_dn_x1-paper` | ls_dn_x1 | the sg13g2_LevelDown core | the same (1 and 15 pF run) |
| `method-kit-buffer` | every cell | a kit buffer (sg13g2_buf_1) | no bench sets any cell beside a kit buffer |
| `method-dlhq` | ls_dlat_x1 | sg13g2_dlhq_1 followed by sg13g2_LevelUp (reports/ls_dlat_x1_paper.md) | power with the clock toggling (and the 3.3 V clock's own shifter), the least clock pulse and the full-swing frequency beside the pair; mos_ff, mos_sf, mos_fs |
| `method-lgcp` | the clock gates | sg13g2_lgcp_1 | waits for `cell-ls_icg_x2` |
| `method-mux2` | the clock muxes | sg13g2_mux2_1 | waits for `cell-ls_cmux2_x2` |

## Phase 2

| key | what | what it waits for |
|---|---|---|
| `phase2-column` | an eight-bit column of slices with sg13g2_io pads | the phase-1 cells |
| `phase2-seal-ring` | the column's seal ring | `phase2-column` |
| `phase2-full-density-drc` | a make target running the kit's full-density DRC on the column | `phase2-column` |
| `phase2-peer-slice` | a cross-coupled two-feedback converter slice as a peer of the KSF one | its schematic and recipe |

## Damaged copies no check catches

Each was made once on the views of ls_up_x1 and ls_up_x4 before ls_dn_x1 was built (each fault
alone, the project's checks called as its tests call them); CI plants none of them yet, and none
fails a check except where said.

| key | damaged copy | what the checks say today |
|---|---|---|
| `copy-finger-count` | a device's finger count changed in the schematic (MN3 4 -> 3) | LVS matches (the deck does not read ng) |
| `copy-ptap-removed` | one of the four ptaps removed | DRC 0, LVS match |
| `copy-floating-shape` | a floating GatPoly or Metal2 shape added (and the LEF's OBS with it) | DRC 0, LVS match, the LEF check passes |
| `copy-liberty-unsampled-point` | a Liberty delay or power value halved where the independent bench does not sample | the bench passes; only the committed-against-fresh comparison sees it |
| `copy-power-down-function` | power_down_function changed in the Liberty | only the committed-against-fresh comparison sees it |

## Known gaps

| key | gap | what it waits for |
|---|---|---|
| `gap-latch-fast-slews` | ls_dlat_x1's Liberty and safe-operating rating start at 0.05 ns input slews: at a 0.02 ns CLK edge (mos_ff, 3.6 V) the CLK wiring's coupling (about 2.6 fF into clkb, extracted) and the clock edges kick the clocked feedback's inner node to MFN2 \|Vds\| 3.960 V, the hv limit with no margin. A 1.2 V D edge from the core can be faster than 0.05 ns (STA extrapolates the tables there); nothing in the block checks that the slew at a latch pin is within the rating | a clock input stage and feedback whose inner nodes are not kicked (or a placement that keeps the clock's wiring off them), then the axis back to 0.02 ns; a min-slew check in the block |
| `gap-sta-latch-dq-min` | OpenSTA 3.1.0 propagates no min arrival through a latch's D->Q arc (clocked, or with its enable held at 1 by case analysis), so the block's D->Q hold figure for the latches is a bound flow/block/sta.tcl computes (the CLK->Q hold slack plus the early-derated least D->Q less the largest CLK->Q, from report_dcalc), not a timed path | an STA that times the transparent arc on its min side |
| `gap-case-template-geometry-gds` | the shared case c-template-geometry's README names `ls_up_x1_vddh_0p30.gds` beside its LEF; the folder (read-only here) holds the LEF alone, so the case's GDS is not run as given: test_17 refuses the case's LEF (VDDH 0.300 um found, 0.38 in the template) and makes its own GDS copies of ls_up_x1 (the VDDH track 10 nm narrower, wider, moved, short; every other template item likewise) | the case's GDS in ../shared/cases/c-template-geometry/ |
| `gap-report-records` | the figures of reports/*_paper.md and *_sizing.md outside the sections `python -m flow.paper_bench --report` writes (sizing rounds, the schematic all-corner tables, the static-current tables, the latch sizing runs) are records of earlier runs, some of netlists no longer in the repository; no bench re-simulates them (tests/paper_recheck.py holds the written sections only) | each such table written by a command that names its netlist and re-checked like the extracted sections, or moved out of the reports |
| `gap-generator-off-grid` | ls_up_x1 with MI2N and MI2P both 1.5x: bslice writes the slice and kit DRC finds 97 markers (Cont and Metal1 off the 5 nm grid, pSD.i1) that bslice's own check does not see | a grid and pSD-enclosure check in bslice, the size sweep |
| `gap-power-sequencing` | no bench of either supply off or ramping; the Liberty's power_down_function is not checked against one | the sequencing bench and its limits in the spec |
| `gap-cannot-run` | some checks pass where they cannot run: a truncated ngspice raw file is read as whole, the characteriser's own reader of a `.char` (`read_table`, used by its point re-simulations) takes `nan` and keeps an unknown key that has a number, where bslice refuses both, the tests' reading of `ls_block.v` (`tests/sdc_spec.py`) strips `//` comments but not `/* */` ones as the plan does, a crashed LVS run passes test_60; the block's STA log and report parsers have no test on a made-up or garbled log | a numbered error on every unparsed line, and a garbled-input test per gate |
| `gap-min-max` | no test on unequal inputs in both orders for max_capacitance, default_max_transition, the bench's worst ratio per entry type, the worst static-current ratio, the lower bound against the width, the STA worst slack per corner | those tests |

## Known misses

A test case that fails, kept in as a strict xfail whose reason names the row.

| key | test | why it fails | what it waits for |
|---|---|---|---|
| `miss-stress-latch-up` | tests/test_20_signoff_cell.py::test_stress_cell_without_hv_ties_breaks_latch_up_rule: the stress cell without its ThickGateOx substrate ties must show LU.b at the kit DRC | the kit deck flags an NMOS Activ only when no part of it lies within LU.b (20 um) of a ptap; the stress cell (26.4 um) keeps its thin-oxide ties at x < 1.12 um and its last NMOS Activ starts at 16.26 um, so none is that far (kit DRC clean, measured on the copy) | a slice wide enough that an NMOS lies more than 20 um from the thin-oxide ties |
| `miss-generator-latch-max-sites` | tests/test_10_generator.py::test_latch_places_clean_under_a_tighter_guard: ls_dlat_x1 with max_sites 36 or 37 (it places at 36) must be drawn clean, as under its recipe's 38 | the placement model admits a placement whose Metal2 spacing (36) or VDDH-to-qi clearance (37) bslice's own geometry check then refuses (BS-401); nothing bad is written, but a placeable cell is refused | a placement model that holds every rule its own check holds (the size sweep finds the same class of defect) |
| `miss-latch-constraint-interior` | tests/test_45_liberty_bench.py::test_shared_case_hold_centre_fails: the shared case c-latch-hold-centre (ls_dlat_x1 typ, hold_falling rise_constraint's middle point halved or doubled) must fail the independent bench | the bench re-simulates the four corners of each 3x3 setup and hold table (flow/liberty_bench.py corner_points) and the first and last min_pulse_width; the five other points of each table are compared with nothing, so both copies pass | a capture bisection at every table point (about 150 s of CPU a corner more: ten bisections of 16 runs, where the typ bench's 128 capture runs took 118 s, runs/views_bench_ls_dlat_x1_typ, `make views` of e5ba1d7's tree, 2026-12-18, 2 workers; not taken while the hour of CI is short, `fig-ci-cell-room`) |
| `miss-latch-hold-near-zero` | tests/test_45_liberty_bench.py::test_latch_hold_doubled_and_halved_fail_at_every_point: ls_dlat_x1's hold tables doubled or halved must fail the independent bench at every tabled point | the bench takes hold within max(0.35 x \|boundary\|, 120 ps) above its capture boundary; where a slow CLK edge brings the boundary near 0 (D 0.05 ns, CLK 1 ns: -167 ps typ, +12 ps fast) the characteriser's 10 % glitch criterion lies 74-97 ps above it, so a factor of 2 stays inside there (it is caught at every point 240 ps or more from 0) | a second bench criterion for hold that tracks the glitch (not only the rail Q ends at), so that its window can be tight near 0 |
