# boundary-slice

Pitch-matched boundary slices between a 1.2 V core and a 3.3 V domain for IHP SG13G2:
level shifters first (`ls_up_x1`), one bit a slice, slices stacked into a column beside
`sg13g2_stdcell` rows. A C++17 generator (`bslice`) reads a slice template, the kit's rule
and model files and a cell (a schematic written as a file, not generated, and its recipe), places and routes the
slice with a CP-SAT model (OR-Tools), checks it with Boost.Polygon and writes GDS, LEF and CDL; thin Python
drivers in `flow/` run Magic, ngspice, KLayout (kit DRC/LVS) and OpenROAD-flow-scripts for the
other views and the sign-off.

## The two commands

```
make          # build bslice and write every cell's views to build/lib/{gds,lef,lib,verilog,cdl,doc}/
make test     # the same, then every test (CI: .ci/run)
```

Both install what is missing: Debian packages (`cmake g++ libboost-dev patch`, via apt-get when
absent) and a pinned venv `.venv` from `requirements.txt` (pytest, klayout); the solver is OR-Tools' C++
CP-SAT from the machine's `/opt/or-tools` (`ORTOOLS_ROOT`; no Debian or PyPI package ships its
C++ headers, so `make` stops with a message naming the folder when it is missing). The
kit is read from `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`); the Makefile exports
`PDK=ihp-sg13g2` (the machine sets `sky130A`). A kit-dependent step without an SG13G2 kit says
`nokit` and fails.

`make test` runs two test modules at a time (pytest-xdist, `-n 2 --dist loadfile`; `make test
TEST_WORKERS=1` runs one): each module keeps at most two ngspice or kit runs going, and a
module's one-ngspice phases (the latch's 64-slot transients) left a core idle behind them, so
that one worker used 35 min of CPU in 24 min 26 s of wall time on 2 cores (`taskset -c 0,1
pytest tests`, working tree of commit db4c551 with the views built, 2026-12-18); two workers
took 18 min 25 s for the same 1327 passed and 4 listed misses (the same command with `-n 2
--dist loadfile`, on that tree with the nwell-gap copy's run cut to its width proof; commit
56bc53e then also ran the damaged latch copies on the sequence's first 24 slots and dropped
test_70's repeat of test_30's typ and ss_nom runs, giving the 17 min 4 s below).

CI time, the figure of commit 18c9022 (the commit after it changes only README.md and
UNMET.md): `CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a fresh clone with
`../shared` beside it, 2026-12-18, an 8-core machine with two other fresh-clone runs of the
same commit started with it on cores 2,3 and 4,5 (three CI runs at once, the slowest condition
measured): 46 min 50 s, green (1490 passed, 6 listed misses). Of it `make views` (with the generator's build and
the venv) 28 min and the tests 18 min 50 s. The two runs beside it: 47 min 5 s and 47 min 25 s.
The commit before these changes (e5ba1d7) took 60 min 28 s and 64 min 1 s on this kind of
machine under load (views about 40 min, tests 21-23 min), over the hour. What was cut, none of
it a check: the arc benches' time step (at most 5 ps with the input ramps cut into 25 PWL
segments, where a ramp/25 cap had held the 0.02 ns rows to 1 ps for the whole run: `make
views` from 70.8 min of CPU in 37 min 9 s to 53.7 min of CPU in 28 min 40 s (`time make views`,
the tree of e5ba1d7 unpinned on the machine otherwise idle, then of 5e83392 under `taskset -c
2,3`, 2026-12-18); one point of ls_up_x4, 0.02 ns into 0.4 pF at typ, 44.5 s against 8.1 s a
run with its six figures within 0.1 %, ls_up_x1's at 0.02 ns into 0.001 pF within 0.2 %, one
core each, the same day); the damaged generators built once a session in one shared cmake
tree (make recompiles what a patch touches) instead of a full copy per patch and per pytest
worker (ten builds of 50-60 s with 2 jobs in the tests of e5ba1d7's tree, runs/patched_src_*;
test_95 alone now builds its five in 55 s, `taskset -c 4,5 pytest tests/test_95_planted.py`); test_20's damaged
generators stopped after the width proof; test_30's re-run of the paper bench replaced by
test_31's independent one. The tests on a built tree took 18 min 18 s (`taskset -c 0,1 pytest
-n 2 --dist loadfile tests`, tree of commit b695ce0, 2026-12-18, with `make bench` on two
other cores), against 22 min 2 s before.

That leaves 12.5 min (read from the slowest, 47 min 25 s) to the hour, still not room for the 10 to
20 cells the release asks for: in that run `make views` took 19.5 min for ls_dlat_x1 (three
corners of 425 ngspice runs of tables and bisected checks, the independent bench's 270 a
corner), 1.2 for ls_dn_x1, 1.6 for ls_up_x1 and 4.9 for ls_up_x4 (from its run folders'
times), plus each cell's share of the tests: no second latch fits, about two cells of
ls_up_x4's size do. This is not
mended here; `fig-ci-cell-room` in UNMET.md holds it. Earlier fresh-clone figures on the same
kind of machine: 45 min 13 s (56bc53e, three runs at once), 51 min 28 s (c674230, idle),
49 min 16 s (3fe6d3b), 35 min 49 s (d910fa8, before the latch), 60 min 32 s (243a414).

## Layout of the repository

| folder | what |
|---|---|
| `templates/` | slice template (`sg13g2_slice.tmpl`): pitch, sites, rails, VDDH track, pin tracks, NWell gap, taps |
| `cells/` | the registry: each cell is `<cell>.cdl` (the schematic, written as a file, not generated; sizes by simulation) and `<cell>.recipe` |
| `src/core` | integer-nm geometry, cell, GDS writer, numbered messages (`error.h`) |
| `src/tech` | kit rule and model-range readers, template, CDL and recipe readers, Boolean functions, schematic checks |
| `src/cell` | the planner `plan_slice` (lanes, folding, Euler chains, wells, taps, terminals) and the layout builder |
| `src/solve` | the CP-SAT placement/track model (the only code that includes OR-Tools) |
| `src/check` | the internal geometry check (the only code that includes Boost.Polygon) |
| `src/views` | LEF, Liberty, Verilog and datasheet writers |
| `flow/` | drivers: `cells` (the registry), `make_views`, `bench` (`make bench`), `extract` (Magic), `characterize`/`func_check`/`paper_bench`/`static_current`/`soa_check` (ngspice), `liberty_bench` (a second, independent ngspice bench of a Liberty file), `drc`/`lvs` (kit KLayout decks), `array`, `xor_check`, `lef_check`, `liberty_check`, `verilog_model` (Icarus), `spec` (reads `spec/signoff.toml`), `block/` (ORFS) |
| `lib/` | committed small views: `lef/`, `lib/` (typ, slow, fast), `verilog/`, `doc/` |
| `reports/` | short reports (`ls_up_x1_paper.md`: the paper's bench beside `sg13g2_LevelUp`; `ls_dn_x1_paper.md`: beside the core of `sg13g2_LevelDown`; `soa_kit.md`: the kit cells' safe-operating peaks) |
| `tests/` | pytest; `cases/` inputs we wrote, `fixtures/` inputs taken from elsewhere, `damage/` the deliberate test bugs (one file a fault, applied to copies by `tests/planted.py`) |

## Cells: a schematic and a recipe

A cell is data, not code: `cells/<cell>.cdl` and `cells/<cell>.recipe`. `make`, every test
(parametrised over `flow.cells.names()`) and the block read that registry; a new cell is its
two files and one instance line in `flow/block/ls_block.v` (the block's plan refuses a
block that leaves any registry cell out, naming it: the routed block signs off every cell).
Today: `ls_up_x1` (22 sites), `ls_up_x4` (four times its output drive, loads to four times
x1's, 49 sites), the down shifter `ls_dn_x1` (HL: an hv inverter on VDD, then an lv
inverter; its VDDH port touches no device; 20 sites) and the level-shifting latch
`ls_dlat_x1` (kind `latch`: D through ls_up_x1's KSF converter into a 3.3 V latch of hv
devices, transparent while the 3.3 V CLK is high; 27 devices, 36 sites over a bound of 33;
section "The latch"). The block's column holds four x1 and
one x4 (driving the spec's x4 load) and one `ls_dn_x1` (the 3.3 V input `en_hv` to the
counter's enable); its
slices are right-aligned, and beside a slice narrower than the column a hard placement
blockage reaches to the column's left edge, so no core cell stands above or below a slice
(the rows stay whole: their Metal1 followpins still meet the slice's rails).
`tests/cases/tst_inv2_x1.{cdl,recipe}` is a made-up cell that goes through the generator,
kit DRC and LVS from its two files alone (test_20); so must the stress cell
`tests/cases/tst_stress_x2` (26 devices, 14 signal nets; also a row of `make bench`), which
today's placer places within its recipe's `max_sites 60` (55 sites over a lower bound of 35,
`reports/bench.md`; test_20 holds the width to the recipe's 60 and the report's row to this
commit's bslice, and signs the cell off by kit DRC and LVS). An earlier placer found no
placement within 40 sites (BS-301); the recipe's 60 is room for the planner's strips. `tests/cases/ls_dn_x1_ksf.{cdl,recipe}` (cell `ls_dn_x1`, another
circuit than the registry's) is a down shifter (HL), the KSF circuit turned around, unsized:
21 sites, at its bound, kit DRC clean and LVS matched (test_10, test_20);
`tests/cases/ls_dn_x1_ksf_sized.{cdl,recipe}` is the same circuit sized, the candidate
`ls_dn_x1` was chosen over (reports/ls_dn_x1_paper.md).

The schematic: one `.SUBCKT`, M-devices of the kit's MOS (`sg13_lv_nmos`, `sg13_lv_pmos`,
`sg13_hv_nmos`, `sg13_hv_pmos`), `w` the total width over `ng` fingers. Each finger's width
and length must lie in the valid range that the kit's model files state (their "Valid range
for model" headers, read by bslice). An NMOS body is VSS; a PMOS body is VDD or VDDH and sets
its NWell; an hv device sits in ThickGateOx.

The recipe: key-value lines like the template's; `#` starts a comment; `pin`, `function`
and `strip` repeat. The only reader is bslice (`src/tech/recipe.h`); the Python drivers ask
`bslice --describe` for the parsed cell (JSON), through `flow/cells.py`.

| key | value | meaning |
|---|---|---|
| `cell` | name | the schematic's subckt (must match) |
| `kind` | `combinational` or `latch` | `clock_gate`, `clock_mux` are reserved and refused until built |
| `latch` | `enable PIN data_in PIN` | kind `latch` only: the Liberty `latch (IQ, IQN)`, transparent while the enable is high; its inputs are these two pins; its outputs' functions name `IQ` or `IQN` |
| `level_shifter` | `LH`, `HL` or `none` | LH: inputs on VDD, outputs on VDDH; HL the other way; Liberty `level_shifter_type` |
| `pin` | `NAME input\|output VDD\|VDDH` | a signal pin and the supply it swings to (its domain: Liberty related power pin, bench supply) |
| `pin` | `VDD power`, `VDDH power`, `VSS ground` | the template's supplies; all three listed |
| `function` | `OUTPUT EXPR` | Liberty syntax (`!`, `'`, `&`, `*`, juxtaposition, `\|`, `+`, `^`, parentheses); the arcs and their timing sense follow from it. A latch's arcs: its data to the output, transparent (combinational, the enable held high; unate as the function of `IQ`), and its enable's `rising_edge` (non_unate); its checks: `setup_falling` and `hold_falling` of the data against the enable, `min_pulse_width` of the enable high |
| `slews_ns` | increasing numbers | characterisation input slews (Liberty index_1) |
| `loads_pf` | increasing numbers | characterisation output loads (index_2): an x4 takes four times an x1's |
| `max_sites` | whole number (hint) | the widest slice the placer may try (default 40) |
| `nmos_finger_max_um` | width (hint) | fold NMOS fingers to at most this (default: as the schematic draws them) |
| `strip` | device names (hint) | these devices in one strip, in this order, sharing diffusions |

Every pin must be a port of the schematic and every port a pin, and the schematic's `.SUBCKT`
line lists them in the recipe's pin order (BS-258): the port order is the recipe's, and every
view and positional instance takes it. The kit's LVS deck pairs pins by name, so the LVS step
(`flow/lvs.py`) holds a schematic's `.SUBCKT` line to that order itself: a copy with two
ports exchanged there fails it, as the shared case `c-lvs-only` asks (test_20; a cell outside
the registry, such as a kit cell, is given its order, and without one the step fails). Bad input (a recipe key
unknown or missing, a pin/port mismatch, a device that is not a kit MOS or lies outside its
model's range, a net with one terminal, a device that fits no lane, a cell beyond
`max_sites`) gets its own numbered message naming the file, the line and the key or device;
bslice writes nothing then (test_12). Each message number has exactly one call site. Every
number bslice reads (schematic, recipe, template, `.char`, command line) is read whole
(`src/core/number.h`): `0.4486x3`, `abc`, `nan` or an empty value is refused, never read as
its numeric prefix or as 0. A device line takes `w`, `l`, `ng` (or `nf`) and `m`, each once,
each `NAME=VALUE`, a length a number and one scale factor (`0.9u`, `9e-7`); any other word
or parameter is refused (BS-208, BS-215, BS-216, BS-204), not drawn as if absent. A `.char`
line must be one of its keys with its count of values, nothing given twice (BS-511,
BS-557..559, naming file, line and key; test_42, with the shared case `c-char-garbled`).

How `plan_slice` builds a plan: device classes from the kit model names; wide fingers folded
to the lane height (the NMOS lane is as high as the widest NMOS finger drawn, the PMOS lanes
take the rest of the row); per lane region (type, oxide, NWell) one group per finger width,
chained by Euler trails so neighbours share a diffusion (odd-finger devices are edges between
their drain and source nets, even-finger ones loops on either), then the chains cut at
contacted shared diffusions where that packs the region's two rows tightest (least span of
the busier row, then fewest Metal2 columns, then fewest strips); an ntap strip in the VDDH
NWell, ptaps under both VSS rails and the ntap under the VDD rail. The placer chooses each
strip's row, x and flip.

The routing model (src/solve/placer.cc): each device's gate fingers are joined by one
poly strap along the pad row with one contact pad, which the solver slides along its range;
the contacts of one signal net in one strip are joined by a Metal2 strap through their Via1s
(where it keeps M2.b from every other via landing), so the net rises once from that strip, at
an x the solver chooses along the strap; VDDH contacts keep their short columns to the VDDH
track. Where a gate pad's column finds no x clear (M2.b) of its strip's via columns only because
of a VDDH one (a narrow Activ puts the VDDH via on the signal vias' row, which no pad column
passes below), that strip's VDDH vias move to the rail end of bars drawn past the Activ, M1.b
from the VDD rail (`vddh_to_rail`; ls_dn_x1's MI1P). An lv PMOS pSD is never drawn to the VDD
rail's centre line (the core ntap lies there); near it, it keeps pSD.b in x from an hv pSD that
is, in the other row. Each signal net takes a Metal3 track; nets whose Via2 spans keep M3.b share one. Metal2
shapes keep M2.b pairwise (two columns of one net may coincide), but only pairs that can meet
are constrained: not a strap and its own riser, not two shapes of one strip whose x hulls keep
M2.b, and for strips of one type only when they are in different rows. The planner's lower
bound (`width_lower_bound`): strips Act.b/2 from the edges, lv strips TGO.b before the
ThickGateOx, which starts no nearer than the core ntap allows and holds hv strips TGO.a
inside, PMOS NWell enclosures, the 1.2 V NWell at least NW.a wide, the template's NWell gap and
right-edge distance, and each lane region's busiest row in the tightest two-row packing of its
strips; the longest chain from the left edge to the right. bslice prints width and bound; the
datasheet states width / bound. ls_up_x1 places at its bound (22 sites); its old `strip` hints
(the floorplan planned in sizing rounds 1-5) now cost 2 sites and 0.05 uW and are gone.

## Choices
- Solver: OR-Tools CP-SAT (C++, `/opt/or-tools`), one worker, fixed seed, budgets in
  deterministic time (CP-SAT's count of work, not seconds), so a run repeats on any machine.
  First the site count is minimised and must be proven least (else BS-302); then, at that
  width and from that solution as a hint, the Metal2 column length. An infeasible model is
  solved once more with one assumption literal per rule group, and BS-301 names the groups of
  the core. Presolve is off (on this model of many enforced linear constraints it doubled the
  time for the same answers). Chosen over z3 (the first placer) on the benchmark: on the same
  model a doubled KSF cell (22 devices, 12 nets) ran z3 out of a 400M resource count in 9.5
  minutes without a first placement, where CP-SAT proves 40 sites least in 16 s (with
  presolve); ls_up_x1 9 s with z3, 0.5 s now (`make bench`).
- `make` solves each cell once: the first bslice run keeps its placement in
  `build/lib/place/<cell>.place`; the run that adds the Liberty draws it (`--placement`),
  refused (BS-311) when it belongs to another plan.
- Rule values come from the kit's `sg13g2_tech_default.json`, site size from the kit's stdcell
  LEF; every constraint names its rule id.
- Fingers from the model's least width up (lv 0.15 um, hv 0.30 um); an lv finger narrower
  than a contact's Activ (Cnt.a + 2 Cnt.c) is drawn as a dog-bone, its contacted diffusions
  widened toward the rail and kept Gat.d from the gate.
- The static-current check reads each off device's current at the terminal that is its drain
  in the held state (both channel ends are probed), never at the end an extractor calls "d".
- Views: LEF `CLASS BLOCK`; Liberty per corner (typ 1.2/3.3 V 25 C, slow 1.08/3.0 V 125 C,
  fast 1.32/3.6 V -40 C, from `spec/signoff.toml`) from ngspice on the Magic-extracted
  netlist, every arc of the recipe; Verilog (`assign` of each function, `specify` from the typ
  Liberty at the middle point of its axes, power pins under `ifdef USE_POWER_PINS`); CDL is
  the schematic as drawn (finger counts after folding; pin directions from the recipe).
- The sign-off spec is `spec/signoff.toml`, copied by `cp` from `../shared/spec/`; `flow/spec.py`
  is its one reader. The shared file is the spec, the copy only a copy: `make views` first
  holds the copy to it (`python -m flow.spec --drift`: every key whose value or type differs,
  with both values, every key on one side only, and a copy whose values agree but whose text
  does not) and stops on any difference; a missing shared spec stops it too (the comparison
  cannot run). test_02 runs the same with the shared case `c-spec-drift` and one-edit twins;
  test_25 and test_26 compare what the plan wrote and the run used with the shared file.
  `BSLICE_SHARED` names the shared folder where it is not `../shared` beside the clone. From it the Liberty takes, identically in every corner's file,
  `input_voltage_range`/`output_voltage_range` (the `[supply]` range of the pin's domain) and
  its limits: `default_max_transition` is the spec's `max_transition_ns` (the slew axis reaches
  it: 0.02-1.0 ns), and each output's `max_capacitance` is the largest load, up to the spec's
  `max_capacitance_pf` and the last table load, at which every transition table stays within it
  at every tabled slew (so it is lower at slow). `cell_leakage_power` is the mean of the
  states (the kit's convention); `std_cell_main_rail` is VDD, the slice's Metal1 rails.
- Pin capacitance is the charge the input's source delivers over a settled edge (20 ns held,
  the DC input current taken out); the characteriser refuses a window whose last 5 ns still
  move more than 1 % of the charge (at ss, 125 C the first stage's Miller charge flows for ns
  after the ramp: the earlier ramp + 1 ns window read 21 % low).

## The latch

`ls_dlat_x1` (`cells/ls_dlat_x1.{cdl,recipe}`): D (1.2 V) through the KSF converter to x; an
input clocked inverter (enabled while CLK is high) from x to qi, an inverter qi -> qb and a weak
clocked feedback qb -> qi (enabled while CLK is low), the output inverter qi -> Q (ls_up_x1's
output stage); CLK is buffered twice (clkb, clkbb), as sg13g2_dlhq_1 buffers its GATE. Sizes:
reports/ls_dlat_x1_sizing.md. Its recipe names the Liberty latch
(`latch enable CLK data_in D`, `function Q IQ`); from it bslice derives the arcs (D -> Q
transparent, CLK held high; CLK -> Q `rising_edge`) and checks (`setup_falling`,
`hold_falling` of D against CLK, `min_pulse_width` of CLK high), and the six held states of
the kit's dlhq_1 leakage groups (D, CLK, Q).

Characterisation (flow/characterize.py, its docstring gives the decks): the transparent arc
on the arcs' bench with CLK high; the CLK -> Q arc by a sequence (D set while CLK is low, then
CLK rises); the checks by bisection, 10 steps over a fixed bracket of -4 .. 4 ns (7.8 ps;
pulse width 9 steps over 0 .. 4 ns), a bracket end that does not fail or pass as it must being
an error, over index_c (the first, middle and last slew, D's slew by CLK's), the first load:
- setup (value t(CLK falls, 50 %) - t(D, 50 %)): the least separation at which Q ends on the
  new rail (within 10 % of the swing, 5 ns after CLK fell) and D -> Q is at most 1.10 x the
  transparent D -> Q of the same deck (D 4 ns ahead);
- hold (value t(D) - t(CLK falls), may be negative): the least separation at which Q keeps
  its old value, never leaving its old rail by more than 10 % of the swing;
- min_pulse_width (CLK high, 50 % to 50 %): the least width that writes, the larger over
  D's two values;
- leakage per held state: a transient that sets the state and settles (CLK low leaves the
  latch bistable: no operating point stands for it).
The independent bench (flow/liberty_bench.py) measures every entry by its own decks; for the
checks its criterion is the capture boundary alone (the rail Q ends at), the Liberty's setup
and pulse width within [boundary - 2 ps, boundary + 10 ps] and its hold within
[boundary - 2 ps, boundary + max(0.35 x |boundary|, 120 ps)] (the characteriser's 10 % glitch
puts hold 12-27 % of the boundary above it, and 74-97 ps above a boundary near 0, where a slow
CLK edge meets a fast D edge). The bench re-simulates the four corners of each 3x3 setup and
hold table (first and last of both slews) and the first and last min_pulse_width; the other
five points of each table (the middle slew of D or of CLK) are compared with nothing
(`miss-latch-constraint-interior` in UNMET.md: the shared case c-latch-hold-centre, hold's
centre point halved or doubled, passes). At those four corners a halved or doubled value, or
setup swapped for hold, falls outside wherever |hold| >= 240 ps (`miss-latch-hold-near-zero`).

The slew axis starts at 0.05 ns, not 0.02 ns like the shifters': the safe-operating stimulus
is the fastest slew, and on the extracted layout a 0.02 ns CLK edge (mos_ff, 3.6 V) kicks the
clocked feedback's inner node to MFN2 |Vds| 3.960 V, the hv limit with no margin (the CLK
wiring couples about 2.6 fF into clkb; at 0.05 ns: 3.936 V, `make views`). Our fastest 3.3 V driver,
ls_up_x4, makes no edge under 0.07 ns at fast; a core cell can drive D faster than 0.05 ns,
which the tables do not cover (`gap-latch-fast-slews` in UNMET.md).

## The block against the spec

`flow/block/run_block.py` (test_25) routes `ls_block` and signs it off: a 5-bit 1.2 V counter
and a column of nine slices, bottom to top four `ls_up_x1` and one `ls_up_x4` (the counter's
bits out to the 3.3 V ports `q_hv[4:0]`), one `ls_dn_x1` (instance `ls_en`: the 3.3 V input
port `en_hv` on its A, the counter's 1.2 V enable on its X), one `ls_up_x4` (`ls_clk`: the
core clock `clk` on its A, the 3.3 V clock `clk_hv` on its X) and two `ls_dlat_x1` (`lat0`,
`lat1`: counter bits 0 and 1 on D, `clk_hv` on CLK, the 3.3 V ports `q_lat_hv[1:0]` on Q).
`clk_hv` is a 3.3 V net like every net on a VDDH pin: dont_touch, never buffered by the core's
1.2 V cells, clock tree synthesis included (CTS takes `ls_clk/A` as a sink of `clk` and builds
nothing behind it); the run checks that each 3.3 V net of `6_final.v` joins exactly the slice
pins `ls_block.v` gives it. What the flow is asked to do
comes from `flow/block/plan.py`:
- the column: every instance of a registry cell in `ls_block.v`, bottom to top, with its pin
  connections (an instance of any other master is refused, naming it, and so is a registry
  cell with no instance: each such cell is named, and the run stops at the plan; test_26,
  with the shared cases `c-block-every-cell` and `c-block-comment`). Comments are read as
  Verilog reads them (`flow/comments.py`, the one remover of `//` and `/* */` for every
  Verilog and Liberty reader here, the tests' too): left to right, so a `/*` inside a line
  comment opens nothing, a `//` inside a block comment is part of it, neither counts inside a
  string or an escaped name, and a `/*` that never ends is an error naming its line; PDN, macro placement,
  tapcell blockages and pins all take it from there, so a new cell joins with one instance
  line. Nothing assumes a slice is an up shifter: which ports sit on the right (`io.tcl`) and
  which nets are dont_touch (`pre_floorplan.tcl`, `io.tcl`; no 1.2 V buffer) follow the
  recipes' pin domains: a port or net on a slice pin of the VDDH domain, an up shifter's
  output or a down shifter's input, is 3.3 V (`plan.io_pins`);
- the floorplan (`plan.floorplan`): the core is as tall as the column, the slices' LEF heights
  summed on the kit's CoreSite grid (nine two-row slices: eighteen rows), so the column runs from
  the core's bottom edge to its top; it is as wide as the widest slice plus 45 sites of rows,
  with a 32-site / 4-row margin for the ring. run_block.py hands `DIE_AREA`/`CORE_AREA` to
  ORFS (`config.mk` no longer fixes them) and checks the placed column's top is the core's;
- the SDC, written from `spec/signoff.toml`: clock and its setup/hold uncertainty, the input
  delay on every input but the clock, output delays, the driving cell on 1.2 V inputs and the
  spec's `hv_input_transition_ns` (`set_input_transition`) on 3.3 V ones (a port on a slice
  input of the VDDH domain: `en_hv`), on each 3.3 V output the load of the slice driving it
  (`hv_output_load_pf` for an x1, `hv_output_load_x<N>_pf` for an xN), cell and net
  derates, and the design limits;
- the STA corners: each spec corner with its kit stdcell Liberty, the slices' Liberty of that
  corner and the spec's RC rule file (the platform has one, `rcx_patterns.rules`; one SPEF
  serves every corner, and the run checks OpenRCX read that file).
STA runs at typ, slow and fast on the routed netlist, its SPEF and the SDC the flow wrote
(`6_final.sdc`): setup and hold met, no slew/capacitance/fanout violation, every slice arc on
a timed max and min path with slack >= 0 (`STA-ARC` lines of `sta.tcl`), and each 3.3 V input
port timed: its worst setup path must enter the slice pin it meets and leave by that slice's
output (`STA-HVIN`, `STA-HVIN-PATH`). Routing uses the kit tech LEF's tracks
(`flow/block/make_tracks.tcl`; the platform's own put Metal2 at 0.42), and the template puts
the slices' Metal2 pins on that grid (PITCH 0.48, OFFSET 0; bslice refuses a template that
does not, BS-133), so the router finds a track through every slice pin (no DRT-0419).
test_26 reads the plan's SDC, corners, floorplan and pin sides with the tests' own code
(`tests/sdc_spec.py`) and compares them with the spec and the slices' LEFs; a twin spec with
one value changed (among them `hv_input_transition_ns`) fails on that value; test_25 does the
same for what the run used: `6_final.sdc`, and in every corner's STA log the transition on
`en_hv`, its path through `ls_en` and its slacks.

Slew thresholds: OpenSTA reads `set_input_transition` in the thresholds of the first Liberty
it loads, the kit stdcell's (20-80 %); the slices' Liberty is 10-90 %, so the spec's 0.5 ns
on `en_hv` shows as 0.67 ns at `ls_en/A`. The spec does not say which thresholds its 0.5 ns
means.

The latches: the counter launches on clk's rising edge, which also opens the latches
(`clk_hv` follows `clk` through `ls_clk`), and clk's falling edge closes them; OpenSTA times
the counter-to-D path into the window that rising edge opens (time borrowing), and the run
judges the setup margin to the closing edge (path slack + largest borrow - borrow, the
largest borrow already net of `setup_falling`), the hold against the falling edge, and the
pulse width of CLK; no exception in the SDC (an added multicycle, borrow limit or false path
fails test_26). `STA-CHECK` lines give each latch check; every recipe check of every latch
must be timed with slack >= 0. The D -> Q arc's min side is a bound, not a timed path
(OpenSTA propagates no min arrival through a latch's D -> Q: `gap-sta-latch-dq-min`).

The figures below: `flow/block/run_block.py --name dlatblk_2` (ORFS NUM_CORES=2, KLayout DRC
`--mp=2`, cores 0-1) on the tree of commit 3fe6d3b and its views, 2026-12-17, on an 8-core
machine. Die 75.84 x 98.28 um, core 45.12 x 68.04 um (18 rows); route DRC 0, kit DRC 0
markers, kit LVS "netlists match" (9 slices, 107 fillers). The fast corner's setup WNS of
0.000 ns is the latch path's borrowing, not a violation: its margin to the closing edge is
4.973 ns.

| corner | setup WNS (ns) | hold WNS (ns) | en_hv -> ls_en A->X -> counter: setup / hold slack (ns) | lat0 D: setup to the closing edge / hold (ns) | lat0 CLK->Q: setup / hold slack (ns) | lat0 CLK pulse width slack (ns) |
|---|---|---|---|---|---|---|
| typ | 0.018 | 0.269 | 6.591 / 2.132 | 5.037 / 4.571 | 6.407 / 3.115 | 5.020 |
| slow | 0.236 | 0.462 | 5.999 / 2.228 | 5.118 / 4.333 | 5.405 / 3.949 | 5.080 |
| fast | 0.000 | 0.162 | 6.983 / 2.053 | 4.973 / 4.708 | 6.894 / 2.711 | 4.980 |

## Safe operating area

`flow/soa_check.py` (run by `make` after the independent bench, a failing cell stops it; test_32)
checks every device of a cell's extracted netlist against the spec's device ratings
(`spec/signoff.toml` `[soa]`: thin oxide 1.65 V, SG13G2 Process Specification sections 2.1 and
2.2; thick oxide 3.96 V, the `vddh_max` plus 10 %): at `mos_ff`, 1.32 / 3.6 V, -40 and 125 C,
every input walks every state twice (a Gray-code cycle, twice round) with ramps of the
fastest slew of the cell's own Liberty slew axis (thresholds and derate read from that
Liberty), and two instances run side by side, outputs unloaded and at the Liberty's largest
load. Per device the peak over time of |Vgs|, |Vgd| and |Vds| against its class's limit; a
peak equal to the limit passes. The outputs must reach their rails at the end of every hold,
or the check has no verdict and fails. Magic's fingers are named by their schematic devices
(nets matched by colour refinement, `flow.spice.netlist.schematic_devices`), and the
datasheet states each class's worst device, pair, peak, margin, temperature and load
(`build/soa/<cell>.soa`, `bslice --soa`, BS-540..549). `python -m flow.soa_check --report`
writes `reports/soa_kit.md`: the kit's `sg13g2_LevelUp` and the `sg13g2_LevelDown` core under
the stimulus of our cell of their type (both fail the spec's limits). Twins (test_32): each
registry cell's schematic with its most stressed hv device made lv fails on it; stand-ins
with one item 1 mV past / inside its limit for each class, pair and temperature (the rest
at half) fail / pass; the fold over the two loads with one load past; ngspice's own `.meas`
of each worst pair agrees within 1 mV.

## Honest views

Each view is checked whole, against what it describes, by code apart from the code that wrote
it (the tests are parametrised over the registry and every corner):
- **Independent bench** (`flow/liberty_bench.py`, run by `make` after the Liberty is written,
  and again by test_45): its own decks and measurement code (ngspice waveforms, crossings and
  integrals computed in Python; nothing of `flow/characterize.py`), with the thresholds, slew
  derate and units read from the Liberty under test and the corner from the spec. Every
  entry type of every arc: cell_rise/fall and rise/fall_transition and rise/fall_power at
  each table's four index corners and one interior point off the diagonal, the pin
  capacitance, leakage per state, cell_leakage_power, and timing sense, type and function,
  each found by simulation; a latch's enable arc, held states and checks by its own
  sequences (section "The latch"). It fails a value beyond 5 % (or 2 ps for timing); a failure stops
  `make`. Its worst Liberty/simulated ratio per entry type and corner is in each datasheet.
- **Paper-method reports** (`tests/paper_recheck.py`, test_31): every figure of the section
  `python -m flow.paper_bench --report` writes in each `reports/<cell>_paper.md` (t_LH, t_HL,
  delay, P_VDD, P_VDDH, P total, P internal, efficiency, output levels; the latch's CLK->Q too),
  every row (the extracted cell, the kit cell, the Magic-extracted kit cell; mos_tt and
  mos_ss), against a bench written apart from `flow/paper_bench.py` (its own decks, one cell a
  deck, its own raw-file reading and arithmetic): delays within 2 % + 1 ps, powers 2 % +
  0.003 uW, P internal within 2 % of P total + 0.003 uW, each row's arithmetic to its printed
  digits, the area table against the LEF, GDS and netlists. A factor of 2 in any figure, t_LH
  and t_HL or P_VDD and P_VDDH swapped, and the shared case c-paper-report-figures (P internal
  holding P_VDDH) fail. The latch's setup and hold columns are held by a two-point test (the
  report's criterion must fail 2 % + 5 ps below the value and pass as far above), not by a
  bisection. Not re-checked: the reports' text outside those sections, records of earlier
  runs and netlists (sizing rounds, schematic tables, static-current tables):
  `gap-report-records` in UNMET.md.
- **Committed vs fresh Liberty** (`liberty_check compare`): every group and attribute in
  order; numbers within 1 % (or 0.5 ps for time), units and voltage maps exact, everything
  else equal.
- **Liberty against the recipe and spec** (`liberty_check attrs`): pins, arcs, level-shifter
  attributes, the spec's voltage ranges, main rail, cell leakage, the transition limit at
  max_capacitance.
- **LEF** (`lef_check`): every statement read; pins and obstructions shape for shape against
  the GDS, the rest against the recipe.
- **Template** (`template_check`, run by `make` after the datasheet is written, and by
  test_17): the written GDS, LEF and datasheet against `templates/sg13g2_slice.tmpl` read by its
  own reader: prBoundary pitch high and whole sites wide, the Metal1 rails (VSS at y=0 and
  y=pitch, VDD at pitch/2, rail_width wide, full width), the VDDH Metal3 track (its y and
  width, full width), every signal pin centred on the Metal2 track grid, the NWell gap (and
  the 3.3 V NWell's right edge), at least one ptap1 and one ntap1; the datasheet's Template
  rows state those values and the drawn width. A miss stops `make`. Before it, a slice with
  its VDDH track 0.30 um wide passed kit DRC, kit LVS and the LEF check and its datasheet said
  0.380 (the shared case c-template-geometry's LEF, refused by test_17; the case's README
  names a GDS its folder does not hold: test_17 makes its own GDS copies, 10 nm past each
  item on each side).
- **Verilog** (`verilog_model`): the model simulated in Icarus with and without
  `USE_POWER_PINS`; its function against the recipe and its delays, measured, against the
  typ Liberty's middle table point (1 ps). A latch's model: `specify` paths D => Q and
  (posedge CLK => (Q +: D)), `$setuphold` of D against CLK falling and `$width` of CLK high,
  with the typ .char's values at the middle of its tables (parameters, written once). Icarus
  ignores timing checks, so the model flags the same windows in plain procedural code (IQ
  goes x), and it delays D by -hold before its latch (a negative hold: D reaches the cell's
  latch through the converter, so an edge between close + hold and the close is not
  stored). Checked: the parameters against the .char and the Liberty, the model on the
  latch's fixed-seed sequence, and window twins 2 ps inside (flagged) and outside (not) each
  limit. `func_check` runs the extracted netlist (and the schematic) against the model on
  that sequence (seed 20261217, 64 slots of 6 ns: data, enable, setup-side, hold-side and
  pulse events, kept out of the typ windows by stated margins) at mos_tt and mos_ss; a twin
  with one D edge inside the hold window must fail it, as must D and CLK swapped (test_30).
  At the spec's slow corner (mos_ss, 1.08 / 3.0 V, 125 C) the extracted netlist runs on the
  same seed's sequence drawn from the slow .char's windows (slots stretched to fit its
  longest setup), against the model annotated with those windows (its five check
  parameters overridden on the instance, as an SDF of that corner would time it); a twin
  with one D edge inside the slow hold window must fail it (test_30).
- **Twins**: every gate has a case just past its limit that must fail and one just inside
  that must pass (each test module's docstring lists its twins).

## Deliberate test bugs

A check is shown to catch a fault by a test that plants the fault in a copy and sees the check
fail. The product holds no fault code: bslice has no fault option and `flow/` no fault
function. Each fault is one file in `tests/damage/`, its first line saying that it is a
deliberate test bug and its comments what it breaks (test_95 holds them to that, builds every
patch, and finds a test that plants each):
- `src_*.diff`: a unified diff of `src/`, applied to a copy of `src/` and `CMakeLists.txt` in a
  run folder (`runs/patched_<name>_<pid>/`) and built there into a generator of its own;
- `gds_*.py`: a KLayout Python script that edits a copy of a GDS;
- `net_*.py`: a script that edits a copy of a SPICE netlist.

| fault | copy it patches | cells | the check that fails it (test) |
|---|---|---|---|
| `src_nwell_gap_dropped.diff`: the placer draws the NWells half NW.b apart (or, with one NWell, half NW.b short of a mirrored neighbour's) | `src/solve/placer.cc` | every registry cell | bslice's own check rejects the layout (BS-401, NW.b1) and writes it to `rejected/` only (test_10, which measures the written gap: 0.31 um); the kit DRC of that layout fires NW.b, ls_dn_x1 beside a mirrored ls_up_x1 (test_20). A written gap between NW.b and NW.b1, which the kit deck does not see, the template check refuses (flow/template_check.py; test_17's 1.795 and 1.000 um copies) |
| `src_dog_bone_ears_dropped.diff`: a dog-bone finger without its ears | `src/cell/slice_builder.cc` | ls_up_x1 with a 0.15 um MI1N (`tests/cases/ls_up_x1_narrow_mi1n.cdl`); no registry cell has a finger narrower than one contact | bslice's own check, BS-401 Cnt.g (test_10) |
| `src_mi1n_drain_open.diff`: MI1N's drain loses its Via1s | `src/cell/slice_builder.cc` | every registry cell | kit LVS mismatch (test_20) |
| `src_mn3_drain_open.diff`: MN3's drain (n4) loses its Via1s | `src/cell/slice_builder.cc` | ls_up_x1, ls_up_x4 (the KSF cells); ls_dlat_x1 (its converter) | the extracted netlist's function against the Verilog model at mos_tt and mos_ss, and for the shifters the static-current check at A=0 (test_30; the latch on its sequence's first 24 slots, which hold every event kind twice, as its other damaged copies) |
| `src_vddh_vdd_short.diff`: a via stack joins the VDD rail to the VDDH track | `src/cell/slice_builder.cc` | every registry cell | kit LVS mismatch (test_20) |
| `gds_space_cut.py`: one Metal1 space cut to half M1.b | a cell's GDS | every registry cell; the kit's sg13g2_inv_1 | kit DRC M1.b (test_20, test_60); the XOR no longer finds the kit cell (test_60) |
| `gds_only_contact_removed.py`: the only contact of a transistor's gate or diffusion removed | a cell's GDS | every registry cell | kit LVS mismatch (test_20); the extracted function against the Verilog model, or for a floating gate whose stage still switches the static-current check (test_30) |
| `gds_nets_shorted.py`: two labelled nets joined by vias and a metal path | a GDS | the kit's sg13g2_inv_1 (A to Y); a drawn VDD rail and VDDH track | kit LVS mismatch; the net count (test_60) |
| `gds_seam_opened.py`: the mirrored column of an abutment array 5 nm off the seam | the mixed array's GDS | every registry cell and tst_inv2_x1 | kit DRC NW.b in every row with a 3.3 V NWell on both sides (test_20) |
| `gds_hv_ptaps_removed.py`: the substrate ties in the ThickGateOx removed | the stress cell's GDS | tst_stress_x2 | LU.b expected, not fired: a listed miss (`miss-stress-latch-up`) |
| `gds_labels_swapped.py`: two pins' labels exchange names (the first two signal pins: a latch's D and CLK, a shifter's A and X) | a cell's GDS | every registry cell | kit LVS mismatch (test_20); the extraction of the copy drives the wrong pins, against the Verilog model (test_30) |
| `net_ports_swapped.py`: two pins exchanged, form `devices` (where the devices connect, the .SUBCKT line kept) or `order` (in the .SUBCKT line only) | a netlist (the written CDL; the extracted netlist) | every registry cell | `devices`: kit LVS mismatch (test_20) and the simulation against the model (test_30); `order`: the LVS step's pin-order check (the kit deck pairs pins by name and matches it; the step holds the .SUBCKT line to the recipe's pin order, test_20, and the kit inverter's own order, test_60) and the simulation against the model, which drives ports by position (test_30) |
| `net_device_size_step.py`: the first device of a subcircuit with its W or L times (1 + rel) | a netlist (the written CDL) | every registry cell | kit LVS mismatch at rel = 2e-6 (W and L: twice the deck's relative 1e-6 tolerance); the twin at 0.5e-6 (W) matches (test_20) |
| `net_supply_shunt.py`: a resistor from the output's supply to VSS, the tightest state at 10.5x / 9.5x its off-device leakage | a netlist (`build/ext/<cell>.spice`, `cells/<cell>.cdl`) | every registry cell | the static-current check: 10.5x fails, 9.5x passes (test_30 extracted, test_80 schematic) |

Edited copies of views (a Liberty value, a LEF statement, a Verilog delay) are made inside the
tests that check those views (test_10, test_40, test_42, test_45), and wrong inputs are files
of `tests/cases/` (a template, a schematic, a recipe), each refused with its numbered message.

## Benchmark

```
make bench                           # every registry cell and the stress netlist, all corners
make bench BENCH_ARGS="--no-char"    # the solver part alone (also --cells ls_up_x1 ...)
```

`make bench` (after `make views`, whose extracted netlists `build/ext/<cell>.spice` it
characterises) runs `flow/bench.py`. It prints one markdown table row per registry cell and
for the stress netlist `tests/cases/tst_stress_x2` (ls_up_x1's KSF circuit twice and an hv
NAND2 of their outputs: 26 devices, 14 signal nets): devices, terminals (Metal2 columns the
model routes), nets, sites (the width found) beside bound_sites (the planner's lower bound),
CP-SAT's deterministic time and the Metal2 column length, all read from bslice's one
`bslice-stats: cell=... devices=... terminals=... nets=... sites=... bound_sites=... dtime=... m2_um=...`
line, then the CPU seconds (user + system) of that bslice run, of a second run that stops
after the width proof (`--length-dtime 0`, the goal's figure: proven least width under 5 s on
one core) and, per corner (typ, slow, fast), the wall and CPU seconds of characterising the
cell. A bslice without that line, or a
failed run, fails the bench (exit 1) with the cell and the reason. Each bslice run gets its
own folder `runs/bench_<cell>`. The table also goes to `reports/bench.md` with the core count,
the date and the commit of the tree it ran on (`git describe --dirty`): a record of that run,
its seconds that machine's. Its solver columns (devices .. m2_um, machine-independent) are
held to the commit that carries the report, every registry cell's by test_15 (against the
`bslice-stats:` line `make views` keeps in `build/lib/place/<cell>.stats`) and the stress
cell's by test_20: a solver change without a new `make bench` fails CI. Speed goals are measured and judged there, never in tests: tests limit work by
counts (CP-SAT's deterministic time, run and marker counts), not seconds.

## Known limits
`UNMET.md` is the one list of what is not met: figures short of their target (with the command
that measures each), cells, drives and methods not yet built, phase 2, the damaged copies no
check catches yet, known gaps, and the test cases that fail, kept in as strict xfails whose
reasons name their rows (`tests/unmet.py`; test_01 holds every xfail to a row and finds no
skip). CI prints it first.
- Gate pads sit in the channel on their device's poly strap. A short (lv) finger between two
  other devices' fingers (an lv series stack, a NAND's NMOS) has no room for its pad: the
  planner says so (BS-271) or the placer finds no placement (BS-301). Today's cells have
  none; the clock gate and mux will.
- Chains are cut by a packing estimate before the solver runs, so the width is least for the
  plan's strips, not over every way of cutting them: ls_up_x4 takes 49 sites over a bound of
  44, the stress cell 55 over 35 (`make bench`). Metal1 carries no routing between strips.
