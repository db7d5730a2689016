# ls_dn_x1 against the paper's bench (schematic level)

The down shifter (HL): A on VDDH (3.3 V) in, X on VDD (1.2 V) out, X = A. No thin-oxide
(sg13_lv) gate may see a 3.3 V node. Two candidates were sized and compared with the core of
the kit's `sg13g2_LevelDown`:

- **inverter pair (shipped, `cells/ls_dn_x1.cdl`)**: an hv inverter on VDD (MI1N 0.30 um,
  MI1P 2.0 um in 2 fingers, gate on A) drives n1 (0-VDD); an lv inverter on VDD (MI2N 4.24 um
  in 8 fingers, MI2P 6.0 um in 8) drives X. The VDDH port touches no device.
- **KSF turned around (kept, `tests/cases/ls_dn_x1_ksf_sized.cdl`)**: the circuit of "CMOS
  Voltage Interface Circuit for Low Power Systems" (Kursun, Secareanu, Friedman), Section 2,
  with the input inverter I1 on VDDH and hv devices wherever a gate or drain sees a 3.3 V
  node, plus MCP, a thick-oxide PMOS capacitor on n1 (12 devices). It is not the layout test
  case `tests/cases/ls_dn_x1_ksf.cdl` (unsized, kept as it is for test_10 and test_20).
- **sg13g2_LevelDown core**: the four transistors of `sg13g2_LevelDown` in the kit's
  `libs.ref/sg13g2_io/spice/sg13g2_io.spi`, without its `sg13g2_SecondaryProtection`
  instance, driven on its inner net padres. `flow/paper_bench.py` and `flow/soa_check.py`
  each build it from the kit file when they run; no kit netlist is copied here.

## Method

The paper's bench (Section 3 of the paper: 1 MHz 50 % square wave, delay from 50 % of the
input swing to 50 % of the output swing averaged over the rising and falling output, average
power over a full input cycle, load swept from 1 pF to 15 pF; internal power as in its
Table 1, the power not delivered to the load). `flow/paper_bench.py` runs it with the swing
and supply of each pin from the recipe: A swings 0-3.3 V with 50 ps edges and is timed at
1.65 V, X is timed at 0.6 V, VDD 1.2 V, VDDH 3.3 V, 27 C, Gear. The cell under test and the
LevelDown core run in one deck, each with its own sources. Internal power = power from the
cell's VDD and VDDH sources minus C * VDD^2 * f (X is on VDD). The input source's power
(charging A's gates) is not in it.

Maximum time step 0.01 ns (`--tmax 1e-11`). At the bench's default 0.1 ns the internal power
of the sizing of commit e1ed602 (MI2P 5.4 um) read 0.052 uW at mos_tt, 1 pF; the same deck
(`runs/dnrep_inv_mos_tt_1e-12`) at 0.05, 0.02, 0.01 and 0.005 ns read 0.0487, 0.0446, 0.0443
and 0.0440 uW (the kit core 0.0543 at 0.1 ns, then 0.0554, 0.0560, 0.0558, 0.0546 uW). The
internal power is 3 % of the total at 1 pF and 0.2 % at 15 pF, so the step matters; the
delay moved by 3 ps (0.3 %).
The sizing sweeps below used 0.1 ns: their powers are about 0.008 uW high and served to rank
candidates only.

## Runs that made the figures

All on this machine (8 cores; ngspice one thread a run, at most 2 at once), 2026-12-17 UTC.

| what | command | commit |
|---|---|---|
| bench, shipped cell (and kit core) | `python -m flow.paper_bench cells/ls_dn_x1.cdl --subckt ls_dn_x1 --corner {mos_tt,mos_ss} --cload {1e-12,15e-12} --tmax 1e-11 --tag dnfin2_inv_<corner>_<load>` (11:52-11:54) | 47ed3eb |
| bench, KSF candidate (and kit core) | `python -m flow.paper_bench tests/cases/ls_dn_x1_ksf_sized.cdl --subckt ls_dn_x1 --recipe tests/cases/ls_dn_x1_ksf_sized.recipe --corner {mos_tt,mos_ss} --cload {1e-12,15e-12} --tmax 1e-11 --tag dnrep10_ksf_<corner>_<load>` (11:38-11:42) | b322b6b |
| static current, shipped schematic | `python -m flow.static_current cells/ls_dn_x1.cdl --cell ls_dn_x1 --corner {mos_tt,mos_ss,mos_ff,mos_sf,mos_fs}` (11:54) | 47ed3eb |
| static current, shipped extracted | `python -m flow.static_current build/ext/ls_dn_x1.spice --cell ls_dn_x1 --corner ...` (11:58) | 47ed3eb |
| static current, KSF candidate | `flow.static_current.run_static(tests/cases/ls_dn_x1_ksf_sized.cdl, <its recipe>, [], corner)` from Python, the five corners (11:44) | c827fb4 |
| layout, extraction, Liberty, SOA of the shipped cell | `python -m flow.make_views --cells ls_dn_x1` (11:54-11:57) | 47ed3eb |
| SOA, shipped schematic / extracted | `python -m flow.soa_check --cell ls_dn_x1 --netlist {cells/ls_dn_x1.cdl, build/ext/ls_dn_x1.spice} --lib build/lib/lib/ls_dn_x1_fast.lib [--schematic build/lib/cdl/ls_dn_x1.cdl]` (11:57) | 47ed3eb |
| SOA, KSF candidate, KSF layout case, kit core | `flow.soa_check.run_soa(netlist, recipe, build/lib/lib/ls_dn_x1_fast.lib)` from Python (the kit core from `soa_check.kit_cells()`), the same stimulus (11:58) | 47ed3eb |
| kit DRC / LVS, shipped cell | `python -m flow.drc build/lib/gds/ls_dn_x1.gds ls_dn_x1`, `python -m flow.lvs build/lib/gds/ls_dn_x1.gds ls_dn_x1 build/lib/cdl/ls_dn_x1.cdl` (11:58) | 47ed3eb |
| layout, DRC, LVS, KSF candidate | `bslice ... --recipe tests/cases/ls_dn_x1_ksf_sized.recipe --cdl tests/cases/ls_dn_x1_ksf_sized.cdl`, then the same drc/lvs (12:00) | 47ed3eb |

The LevelDown core's rows are those of the shipped cell's decks; in the KSF decks it gave the
same figures to 0.1 ps and 0.0001 uW.

## Figures (schematics)

Delay in ps (mean of t_LH and t_HL), internal power in uW; every run full swing (X 0.000 /
1.200 V).

| cell | corner | delay 1 pF | delay 15 pF | P internal 1 pF | P internal 15 pF | t_LH / t_HL 1 pF |
|---|---|---|---|---|---|---|
| ls_dn_x1 (inverter pair) | mos_tt | 830.2 | 7155.5 | 0.0465 | 0.0470 | 707.3 / 953.2 |
| ls_dn_x1 (inverter pair) | mos_ss | 1031.2 | 8930.4 | 0.0442 | 0.0448 | 849.5 / 1212.9 |
| KSF turned around | mos_tt | 734.2 | 8557.2 | 0.1153 | 0.3989 | 850.7 / 617.7 |
| KSF turned around | mos_ss | 883.1 | 10461.4 | 0.1066 | 0.3285 | 1009.9 / 756.2 |
| sg13g2_LevelDown core | mos_tt | 840.0 | 9217.9 | 0.0558 | 0.0556 | 718.8 / 961.2 |
| sg13g2_LevelDown core | mos_ss | 1047.8 | 11507.9 | 0.0542 | 0.0541 | 891.7 / 1204.0 |

| cell | devices | total transistor W (um) | slice width (bslice) | kit DRC / LVS of that layout |
|---|---|---|---|---|
| ls_dn_x1 (inverter pair) | 4 (19 fingers) | 12.54 | 20 sites (9.60 um), at the lower bound | clean / match |
| KSF turned around | 12 (26 fingers) | 14.45 | 22 sites (10.56 um), bound 21 | clean / match |
| sg13g2_LevelDown core | 4 | 14.80 | - (the kit cell is drawn with its protection) | - |

## Safe operating area (spec [soa])

`flow.soa_check`: mos_ff, VDD 1.32 V, VDDH 3.6 V, -40 C and 125 C; A through 0-1-0-1-0 at
the fastest slew of ls_dn_x1's Liberty (0.02 ns, a 25 ps full ramp); X unloaded and at
0.1 pF; per device the peak over time of |Vgs|, |Vgd|, |Vds|. Limits lv 1.65 V, hv 3.96 V.

| netlist | worst lv (V) | worst hv (V) | verdict |
|---|---|---|---|
| ls_dn_x1, schematic | 1.539 (MI2P gs, 125 C, unloaded) | 3.600 (MI1N gs) | pass |
| ls_dn_x1, extracted (build/ext) | 1.534 (MI2P gd, 125 C, unloaded) | 3.600 (MI1N gd) | pass |
| KSF turned around, schematic | 1.524 (MP1 gd, 125 C, 0.1 pF) | 3.890 (MI1P ds, 125 C, 0.1 pF) | pass |
| KSF layout case `tests/cases/ls_dn_x1_ksf.cdl` (unsized) | 1.732 (MP1 gd) | 3.999 (MI1P ds) | fail |
| sg13g2_LevelDown core (io SPICE) | 1.983 (lv PMOS gs, 125 C, unloaded) | 3.600 | fail |

Where the lv peaks come from: A's 3.6 V edge couples through the hv inverter's gate-drain
and gate-channel charge onto n1, the node that drives the lv gates: above VDD when A rises
(MI1P's channel is on), below 0 when A falls (MI1N's channel is on, MI1P's channel forms at
the end of the ramp). The lv gates are n1's load, so the ratio of hv to lv width sets the
peak: the kit core's wide hv inverter (2.65 / 4.65 um) reaches 1.98 V, the shipped sizes
1.54 V. In the KSF candidate the 3.3 V node n1, loaded only by MN3's gate, overshoots both
rails; MCP holds it to 3.89 V across MI1P (without it 4.03 V; a longer, slower I1 makes it
worse, 5.29 V at L 1.0 um).

The fastest slew of the recipe, 0.02 ns, passes for the shipped cell; the recipe keeps
ls_up_x1's slew axis.

## Static current (flow/static_current.py)

Per state, the supply current after a 20 us hold against the summed leakage of the off
devices (limit 10x), 27 C, 1.2 / 3.3 V.

| netlist | mos_tt | mos_ss | mos_ff | mos_sf | mos_fs |
|---|---|---|---|---|---|
| ls_dn_x1, schematic: ratio A=0 / A=1 | 1.37 / 1.94 pass | 2.46 / 6.40 pass | 1.14 / 1.42 pass | 1.06 / 8.07 pass | 3.82 / 1.19 pass |
| ls_dn_x1, extracted | 1.36 / 1.98 pass | 2.41 / 6.59 pass | 1.14 / 1.43 pass | 1.05 / 8.30 pass | 3.73 / 1.20 pass |
| KSF turned around, schematic | 1.46 / 1.43 pass | 2.83 / 3.28 pass | 1.18 / 1.16 pass | 1.08 / 1.36 pass | 3.30 / 1.25 pass |

The closest, ls_dn_x1 at mos_sf with A = 1 (186 pA against 22 pA off-device leakage,
extracted), is not a fight: the on MI1N carries 167 pA out of n1 (its drain current in that
run, `runs/dnfin2_static_ext_mos_sf`), the gate current of the eight MI2P fingers (gate at 0 V, channel at VDD) and of MI2N's
gate-drain overlap (X at 1.2 V). Thin-oxide gate area on n1 leaks; a wider MI2P raises this
ratio (MI2P 5.4 um: 7.64 on the schematic).

## Which is shipped, and why

The inverter pair. Against the KSF candidate it uses 0.40x its internal power at 1 pF (0.047
against 0.115 uW at tt) and 0.12x at 15 pF (0.047 against 0.399 uW: KSF's keeper MP3 fights
MN1 for the whole slow rise of X, so its loss grows with the load), it is faster at 15 pF
(7156 against 8557 ps at tt), it takes 20 sites against 22, 4 devices against 12 and 12.5
against 14.5 um of transistor width, and its hv devices never see more than 3.6 V (KSF:
3.89 V, 0.07 V from the limit). KSF is faster at 1 pF (734 against 830 ps at tt, 883
against 1031 at ss): its n2 is pulled up by an lv PMOS (MP1) with its full 1.2 V of gate
drive, where the inverter pair's n1 is pulled up by an hv PMOS with the same 1.2 V on a thick
oxide; that one figure does not outweigh the rest.

Against the kit's LevelDown core, in the same decks: 0.98-0.99x its delay at 1 pF (tt, ss),
0.78x at 15 pF, 0.82-0.83x its internal power at 1 pF and 0.83-0.85x at 15 pF, 0.85x its
transistor width, and it passes the SOA limit the core fails (1.54 against 1.98 V).

## How the sizes were found

Throwaway scripts under `runs/dn/` (not committed), 2026-12-17, at commits 9f93778 and, after
merging main (whose NWell gap to the right edge widened every inverter-pair layout by about
4 sites), 31ff025; about 160 candidates simulated, about 480 layouts tried. Each candidate was laid out by bslice first, over
the lv NMOS finger counts, and simulated with the fingers bslice drew; the paper bench at
mos_tt and 1 pF (finalists also mos_ss and 15 pF) at the default 0.1 ns step, and the SOA
stimulus in a throwaway deck (125 C unloaded was the worst case in every full run; on the
shipped sizes it read 1.540 V against flow.soa_check's 1.539 V).

Inverter pair (delay tt 1 pF ps / lv peak V / sites after the merge):
- MI1N 0.30 um, the hv model's least width: at 0.6 um t_LH was 60-80 ps faster and the
  peak 0.07-0.08 V higher.
- MI1P against the peak, with MI2 at 4.2 / 5.4 um: 1.8 um 866 / 1.540 (20 sites), 2.0 um
  845 / 1.553 (20 sites), 2.2 um 808 / 1.580 (23 sites), 2.4 um 804 / 1.585 (22 sites). With the kit's
  lv stage (2.75 / 4.75 um), MI1P 4.65 um reaches 1.72 V.
- MI2P at MI1P 2.0, MI2N 4.2 um, all 20 sites: 5.4 um 845 / 1.553, 6.0 um 833 / 1.540,
  6.6 um 827 / 1.527, 7.2 um 825 / 1.515; at 15 pF 7604, 7183, 6857, 6588 ps; power grows
  about 0.003 uW a step. 6.0 um was taken: faster than the kit core at every corner and
  load. 5.4 um (0.5 % slower than the core at tt, 1 pF) saves 0.002 uW.
- A thick-oxide MOS capacitor on n1 instead of lv gate width: no better for the same delay
  (MI1P 3.0 um, MI2 3.6 / 4.8 um and a 0.6 um hv PMOS capacitor from n1 to VDD: 830 / 1.621;
  the shipped sizes: 830 / 1.539).
- MI2N 4.24 um, not 4.2: in 8 fingers of 0.525 um the layout put Cont and Metal1 off the
  5 nm grid (kit DRC: 36 cont.Offgrid and 8 metal1.Offgrid markers); 0.52, 0.53 and 0.55 um
  fingers are clean.

KSF turned around (with MI2 4.2 / 4.8 um): MN1 and MN3 0.6 um and MP1 2.0 um keep the lv
peaks near 1.5 V. Without a capacitor on n1, MI1P saw 3.98-4.21 V unless MN3 (n1's only
load) was widened, which costs power and raises MP1's peak (MN3 and MN1 0.9 um: 3.947 V,
lv 1.61 V; MN3 1.2 um: 3.915 V; 0.114 and 0.125 uW at 0.1 ns step); MCP 0.6 um gives
3.89 V. At MI2P 5.4 um (the
shipped cell's output stage then) today's placer finds no placement within 60 sites
(BS-301), so the candidate keeps 4.8 um, which places at 22 sites.

## What was not run

- No mismatch or global-statistics runs; no check of the KSF candidate's extracted layout.
- The kit core is compared on its io SPICE only (no parasitics); ls_dn_x1's extracted
  figures are in the next section.
- Maximum full-swing frequency (the paper's MFSO) was not measured.

<!-- extracted:begin (python -m flow.paper_bench --report) -->
## Extracted layout (paper bench, first form)

Written by `python -m flow.paper_bench --report --cell ls_dn_x1`, commit a69c733, 2026-12-17, 8 cores (two ngspice at once; re-run it after a layout change; tests/test_31_paper_recheck.py re-simulates every row with its own bench (tests/paper_recheck.py, apart from this one) and holds every figure of this section to it).
Netlist: `build/ext/ls_dn_x1.spice` (Magic, devices + C, 19 devices) of `build/lib/gds/ls_dn_x1.gds`. The bench (1 MHz, 1 pF, 50 ps edges, VDD 1.2 V, VDDH 3.3 V, 27 C, Gear, max step 0.02 ns; input A on VDDH, output X on VDD, load power C*VDD^2*f); sg13g2_LevelDown core is the four transistors of the kit's sg13g2_LevelDown (io SPICE, without its sg13g2_SecondaryProtection, driven on its inner net padres) in the same deck; no extraction of that core alone is run (the kit draws it with its protection).

| corner | cell | t_LH (ps) | t_HL (ps) | delay (ps) | P_VDD (uW) | P_VDDH (uW) | P total (uW) | P internal (uW) | efficiency | X low / high (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| mos_tt | ls_dn_x1 (extracted) | 813.4 | 1249.3 | 1031.3 | 1.5153 | 0.0000 | 1.5153 | 0.0753 | 95.03 % | 0.000 / 1.200 |
| mos_tt | sg13g2_LevelDown core | 719.0 | 960.1 | 839.5 | 1.4960 | -0.0000 | 1.4960 | 0.0560 | 96.26 % | 0.000 / 1.200 |
| mos_ss | ls_dn_x1 (extracted) | 974.2 | 1617.2 | 1295.7 | 1.5129 | 0.0000 | 1.5129 | 0.0729 | 95.18 % | 0.000 / 1.200 |
| mos_ss | sg13g2_LevelDown core | 892.1 | 1203.0 | 1047.6 | 1.4944 | -0.0000 | 1.4944 | 0.0544 | 96.36 % | 0.000 / 1.200 |

| cell | outline | W x H (um) | area (um^2) | total transistor W (um) |
|---|---|---|---|---|
| ls_dn_x1 | LEF SIZE (build/lib/lef) | 9.600 x 7.560 | 72.58 | 12.54 (extracted, 19 devices) |
| ls_dn_x1 | GDS bbox of all layers | 9.630 x 8.000 | 77.04 | |
| sg13g2_LevelDown | GDS bbox of all layers (it has no prBoundary) | 7.970 x 27.780 | 221.41 | 14.80 (io SPICE, its 4 core devices) |

sg13g2_LevelDown's outline is that of the whole kit cell in `libs.ref/sg13g2_io/gds/sg13g2_io.gds`, its sg13g2_SecondaryProtection included: it bounds the core's area from above, it is not the core's. The ls_dn_x1 rows give its LEF SIZE and its own GDS bbox.

At mos_tt the extracted ls_dn_x1 is 1.23x the kit cell's delay (io SPICE) and 1.35x its internal power, in 0.33x the whole kit cell's area (LEF SIZE vs kit bbox) and 0.85x its transistor width.
<!-- extracted:end -->

### Extracted, 15 pF

`python -m flow.paper_bench build/ext/ls_dn_x1.spice --subckt ls_dn_x1 --corner {mos_tt,mos_ss}
--cload 15e-12 --tmax 1e-11`, commit 243a414 (views from `make` at that tree), 2026-12-17, an
8-core machine, the two corners pinned to 2 cores (taskset), one ngspice each; the LevelDown
core in the same deck.

| corner | cell | t_LH (ps) | t_HL (ps) | delay (ps) | P internal (uW) |
|---|---|---|---|---|---|
| mos_tt | ls_dn_x1 (extracted) | 7976 | 6747 | 7362 | 0.077 |
| mos_tt | sg13g2_LevelDown core | 10092 | 8344 | 9218 | 0.056 |
| mos_ss | ls_dn_x1 (extracted) | 9837 | 8561 | 9199 | 0.074 |
| mos_ss | sg13g2_LevelDown core | 12608 | 10408 | 11508 | 0.054 |

At 15 pF the extracted cell is 0.80x the core's delay at both corners and 1.37x its internal
power (the core from the kit's io SPICE, without parasitics).

Why the extracted cell is slower and spends more than its schematic (mos_tt, 1 pF, max step
0.01 ns; probe runs on edited copies of `build/ext/ls_dn_x1.spice`, `runs/dnx_*`, not part
of the script): without any of the extracted C lines it gives 900 ps and 0.057 uW, without
the junction parameters (as/ad/ps/pd) it is unchanged (1032 ps). So the wiring capacitance
does most of it: n1 carries 4.3 fF (2.0 fF to X, which swings the other way; 1.0 to VDD,
1.0 to VSS, 0.38 to A), and n1 rises through MI1P, an hv PMOS with only VDD on its gate.
Removing the n1-X coupling alone gives 974 ps / 0.065 uW, the A-n1 coupling alone 1002 ps /
0.073 uW. The remaining 70 ps to the schematic's 830 is the extracted netlist's 19
single-finger devices against the schematic's 4 multi-finger ones.

A wider MI1P is the lever, at 2 more sites: the same cell with MI1P 3.0 um in 3 fingers
takes 22 sites and gives 888 ps / 0.073 uW extracted at mos_tt, with a worst lv peak of
1.577 V extracted (MI1P 2.4 um: 22 sites, 937 ps, 1.551 V); `runs/dn/extcand.py`,
commit 47ed3eb plus the report's files, 2026-12-17 12:08 UTC. The shipped cell keeps 20
sites and the larger SOA margin (1.534 V extracted).

## Sizing on the extracted layout

The sections above size the cell on its schematic; the shipped cell is that 20-site sizing
(commit 5ccec41). Extracted, it is 1.23x the LevelDown core's delay (the extracted section
above), so a search on the extracted layout followed (on the branch h-dn2, commit b0160e6):
every candidate laid out by bslice, Magic-extracted, then the paper bench on the extracted
netlist (1 pF, max step 0.01 ns, the core in the same deck) and the safe-operating check on
it. One sizing meets the core's delay at tt and ss, g10 below (MI1N 0.40 um, MI1P 3.6 um in 4
fingers, MI2N 4.24 um in 8, MI2P 6.4 um in 8; 24 sites). It is not shipped: its lv peak is
0.014 V under the limit on its extracted netlist and over it on its schematic (1.657 V), and
the same sizes placed another way (g3) already fail, so any change of the placer could stop
`make` on it; it is also 20 % wider. The shipped cell keeps 0.116 V of margin; its delay and
internal power against the core are rows of UNMET.md.

Runs: throwaway script `runs/dn2/cand.py` (not committed; per candidate: bslice on a copy of
the recipe, `flow.extract.extract`, `flow.paper_bench.run_bench(..., tmax=1e-11)`,
`flow.soa_check.run_soa` with the committed `lib/lib/ls_dn_x1_fast.lib`, whose slew axis, loads
and thresholds, all the stimulus reads, equal the fresh one's), commit c09cdb4 with the
candidate's files under `runs/dn2/<name>/`, 2026-12-17 13:03-13:33 UTC, on this 8-core
machine, ngspice one thread a run, at most 2 at once. Candidates b*-s* were placed with
`max_sites 40`, g* with `max_sites 24`: the width is the same, the placement is not (see below).
The final cell: `python -m flow.make_views --cells ls_dn_x1 --corners fast` (13:32-13:34),
`python -m flow.paper_bench --report --cell ls_dn_x1` (13:34-13:36), `python -m flow.paper_bench
{build/ext/ls_dn_x1.spice, cells/ls_dn_x1.cdl} --subckt ls_dn_x1 --corner {mos_tt,mos_ss}
[--cload 15e-12] --tmax 1e-11` (13:36-13:40), `python -m flow.soa_check --cell ls_dn_x1 --netlist
{build/ext/ls_dn_x1.spice --schematic build/lib/cdl/ls_dn_x1.cdl, cells/ls_dn_x1.cdl} --lib
build/lib/lib/ls_dn_x1_fast.lib`, `python -m flow.static_current build/ext/ls_dn_x1.spice --cell
ls_dn_x1 --corner {mos_tt,mos_ss,mos_ff,mos_sf,mos_fs}`, `python -m flow.drc` and `python -m
flow.lvs` on build/lib (13:40-13:41); commit c09cdb4 with this change's cells files.

Sizes in um (total / fingers); delay in ps at 1 pF (t_LH / t_HL), the core 840.0 tt and
1047.8 ss in every deck; internal power at tt, 1 pF (core 0.0559 uW); lv / hv peak from the
safe-operating check (limits 1.65 / 3.96 V); "-" not run.

| name | MI1N | MI1P | MI2N | MI2P | sites | delay tt | delay ss | P int tt (uW) | peak lv / hv (V) |
|---|---|---|---|---|---|---|---|---|---|
| base (earlier sizing) | 0.30/1 | 2.00/2 | 4.24/8 | 6.00/8 | 20 | 1015.9 (804/1228) | - | 0.0718 | - |
| p4 | 0.30/1 | 4.00/4 | 4.24/8 | 6.00/8 | 24 | 850.4 (829/871) | - | 0.0777 | 1.623 / 3.600 |
| p5 | 0.30/1 | 5.00/5 | 4.24/8 | 6.00/8 | 25 | 827.1 (846/809) | - | 0.0802 | 1.723 / 3.600 fail |
| m4 | 0.40/1 | 4.00/4 | 4.24/8 | 6.00/8 | 24 | 822.8 (770/876) | - | 0.0782 | 1.638 / 3.600 |
| s4 | 0.30/1 | 4.00/4 | 3.60/8 | 5.04/8 | 24 | 900.8 (899/902) | - | 0.0695 | - |
| t3m | 0.40/1 | 3.00/3 | 4.24/8 | 6.00/8 | 22 | 872.1 (758/987) | - | 0.0758 | 1.572 / 3.600 |
| t3n | 0.50/1 | 3.00/3 | 4.24/8 | 6.00/8 | 22 | 855.2 (718/993) | - | 0.0763 | 1.588 / 3.600 |
| c6 | 0.60/2 | 3.00/3 | 4.24/8 | 6.00/8 | 22 | 845.4 (680/1011) | - | 0.0749 | 1.648 / 3.600 |
| c7 | 0.50/1 | 3.00/3 | 4.24/8 | 7.20/8 | 22 | 847.8 (645/1051) | - | 0.0800 | 1.637 / 3.600 |
| d1 | 0.50/1 | 3.00/3 | 4.24/8 | 5.44/8 | 22 | 869.1 (765/973) | - | 0.0738 | 1.600 / 3.600 |
| d3 | 0.50/1 | 3.00/3 | 4.24/8 | 4.80/8 | 22 | 891.8 (835/949) | - | 0.0703 | 1.616 / 3.600 |
| d2 | 0.60/2 | 3.00/3 | 4.24/8 | 5.44/8 | 22 | - | - | - | 1.662 / 3.600 fail |
| f3 | 0.40/1 | 4.00/4 | 4.24/8 | 6.40/8 | 24 | 814.4 (742/887) | 1012.4 (888/1137) | 0.0800 | 1.628 / 3.600 |
| f6 | 0.35/1 | 4.00/4 | 4.24/8 | 6.40/8 | 24 | 827.2 (770/884) | - | 0.0798 | 1.621 / 3.600 |
| f7 | 0.40/1 | 3.80/4 | 4.24/8 | 6.40/8 | 24 | 820.9 (739/903) | - | 0.0793 | 1.622 / 3.600 |
| g3 | 0.40/1 | 4.00/4 | 4.24/8 | 6.40/8 | 24 | - | - | - | 1.651 / 3.600 fail |
| g7 | 0.40/1 | 3.80/4 | 4.24/8 | 6.40/8 | 24 | 818.1 (736/900) | - | 0.0768 | 1.644 / 3.600 |
| g8 | 0.40/1 | 3.80/4 | 4.24/8 | 6.72/8 | 24 | 830.2 (730/930) | - | 0.0847 | 1.606 / 3.600 |
| g9 | 0.35/1 | 3.80/4 | 4.24/8 | 6.40/8 | 24 | 830.6 (763/898) | - | 0.0766 | 1.637 / 3.600 |
| **g10 (meets the delay; not shipped)** | 0.40/1 | 3.60/4 | 4.24/8 | 6.40/8 | 24 | 827.5 (734/921) | 1031.0 (879/1183) | 0.0764 | 1.636 / 3.600 |

Safe-operating check only (max_sites 40 unless g*): MI1N 0.40, MI2 4.24/6.0 with MI1P 4.2 in 3
or 4 fingers 1.646 V; MI1N 0.35 / MI1P 4.0: 1.631; MI1P 3.8: 1.631; MI2P 5.6 with MI1P 4.0:
1.648; MI1N 0.50 / MI1P 3.6 (MI2P 6.0): 1.638; MI2N 4.8 with MI1P 4.0 (26 sites): 1.719 fail;
g6 (f6's sizes at max_sites 24): 1.643.

g10, extracted: 15 pF 6932.8 ps tt / 8656.8 ps ss (core 9217.9 / 11507.9),
internal power 0.077 / 0.075 uW; static current passes at every corner, ratios A=0 / A=1
tt 1.34 / 2.05, ss 2.33 / 7.01, ff 1.13 / 1.47, sf 1.05 / 8.73, fs 3.58 / 1.22 (limit 10; the
worst, sf A=1, is the thin-oxide gate leakage on n1 described above, up from 8.30 with the
wider MI2P); kit DRC 0 markers, LVS match; safe-operating peaks lv 1.636 V (MI2P gd, 125 C,
unloaded), hv 3.600 V. Its schematic: 704.1 / 871.4 ps at 1 pF, 6807.8 / 8495.7 ps at 15 pF,
internal power 0.0514 / 0.0491 uW at 1 pF, 0.0517 / 0.0494 uW at 15 pF.

What the runs showed:
- 22 sites hold MI1P up to 3.0 um (3 fingers of 1.0 um); no candidate there reached the
  core (best 845.4 ps, c6, at 1.648 V): X's fall stays near 1000 ps. 24 sites hold MI1P up to
  about 4.2 um.
- A wider MI1P speeds X's fall and slows its rise (more drain on n1, pulled down by the narrow
  MI1N); MI1N 0.40 (0.30 in the earlier sizing) balances the two. A smaller lv inverter is
  slower at 1 pF (s4, d3): the output stage dominates the delay.
- The lv peak (MI2P, at A's falling edge, n1 pushed below 0 while X is at VDD) depends on the
  placement as much as on the sizes: f3 and g3 are the same sizes, 1.628 V at max_sites 40
  and 1.651 V at max_sites 24 (A-n1 wiring 0.40 against 0.52 fF; n1-X 1.55 against 1.02 fF,
  which is why g7 is faster and spends less than f7). The margin of g10 is
  0.014 V.
- The schematic of g10's sizes fails the check (1.657 V, MI2P gs, 125 C): without the
  wiring capacitance n1 has less load against A's coupling. The gate (make_views) checks the
  extracted netlist, which passes; a schematic-level check of this cell would refuse it.
- Internal power rises with the sizing, 0.0718 (base) to 0.0764 uW, 1.37x the core's; the
  lowest-power candidates meeting the delay at 24 sites were g10 (0.0764) and g9 (0.0766).
- Not done: mismatch, and the KSF candidate on its extracted layout.
