# ls_up_x1 against the paper's bench (schematic level)

Circuit: KSF (Kursun, Secareanu, Friedman, Sec. 2), netlist `cells/ls_up_x1.cdl`.
Bench: `flow/paper_bench.py` (paper Sec. 3 method): 1 MHz 50 % square wave on A, 1.2 V swing,
50 ps edges; 1 pF on X; VDD 1.2 V, VDDH 3.3 V, 27 C; the kit's `sg13g2_LevelUp`
(`libs.ref/sg13g2_io/spice/sg13g2_io.spi`) in the same deck, each cell with its own sources.
Delay: 50 % A to 50 % X, mean of X rising (t_LH) and X falling (t_HL). Power: average over
the second full input cycle, drawn from the cell's VDD and VDDH sources. Efficiency:
C*VDDH^2*f (10.89 uW) over that power. "P from A" is the ideal input source's power, not in the total.
Gear integration, max step 0.1 ns (power and delay within ~1 % of a 0.05 ns run).

The cell's sizes today are those of `cells/ls_up_x1.cdl` (round 5, below), its layout that
of the CP-SAT model (section "Layout, CP-SAT model"); the sections before
round 5 record how earlier sizings measured (round 4's keepers, 0.15 um wide, lie outside the
hv model's valid width, 0.30-10 um: its figures describe a device the model does not cover).

## Sizes, round 1 (w total over ng fingers; finger <= 0.60 um nmos, <= 0.90 um pmos)

| device | type | W (um) | ng | L (um) | role |
|---|---|---|---|---|---|
| MI1N | lv nmos | 0.30 | 1 | 0.13 | input inverter I1 (VDD) |
| MI1P | lv pmos | 0.50 | 1 | 0.13 | input inverter I1 (VDD) |
| MN1 | hv nmos | 1.20 | 2 | 0.45 | pulls n2 low; must beat keeper MP3 with 1.2 V gate |
| MN3 | hv nmos | 1.20 | 2 | 0.45 | n4 pull-down (gate n1, 1.2 V); must beat MP2 |
| MN2 | hv nmos | 0.30 | 1 | 0.45 | n4 pull-down, series, gate X |
| MP1 | hv pmos | 0.45 | 1 | 0.45 | pulls n2 high |
| MP2 | hv pmos | 0.30 | 1 | 1.00 | holds P1 off; long so MN3+MN2 win |
| MP4 | hv pmos | 0.30 | 1 | 0.45 | ends the n4 pulse (feedback from X) |
| MP3 | hv pmos | 0.30 | 1 | 1.00 | keeper on n2; long so MN1 wins |
| MI2N | hv nmos | 1.20 | 2 | 0.45 | output inverter I2 (VDDH) |
| MI2P | hv pmos | 2.70 | 3 | 0.45 | output inverter I2 (VDDH) |

Total transistor width 8.75 um (kit sg13g2_LevelUp: 17.70 um, sum of its 8 devices' W in
the io SPICE; an earlier version of this page said 19.6 um).
Sizing runs (same bench, one device changed at a time, tt and sf): MN1 at 0.60 um makes t_LH
13.4 ns at sf, at 0.30 um the cell never flips; MN3 at 0.30 um gives t_HL 494 ns at ss; MP2 at
L 0.45 um gives t_HL 45 ns at tt and 297 ns at sf; MP3 at L 0.45 um: X never rises at sf. The output inverter sets the delay at 1 pF:
I2 n 1.2/p 2.7 was taken as the area/delay point (n 1.8/p 3.6: 2.95 ns at tt for +1.5 um width).

## Paper bench, all MOS corners (runs/rep_bench_<corner>/paper_bench.json)

| corner | cell | t_LH (ps) | t_HL (ps) | delay (ps) | P_VDD (uW) | P_VDDH (uW) | P total (uW) | P internal (uW) | efficiency | P from A (uW) | X low / high (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| mos_tt | ls_up_x1 | 3647 | 3551 | 3599 | 0.002 | 11.522 | 11.525 | 0.635 | 94.5 % | 0.0024 | 0.000 / 3.300 |
| mos_tt | sg13g2_LevelUp | 2654 | 2387 | 2520 | 0.017 | 11.361 | 11.378 | 0.488 | 95.7 % | 0.0090 | 0.000 / 3.300 |
| mos_ss | ls_up_x1 | 4561 | 4378 | 4469 | 0.002 | 11.543 | 11.545 | 0.655 | 94.3 % | 0.0024 | 0.000 / 3.300 |
| mos_ss | sg13g2_LevelUp | 3268 | 2770 | 3019 | 0.016 | 11.351 | 11.368 | 0.478 | 95.8 % | 0.0092 | 0.000 / 3.300 |
| mos_ff | ls_up_x1 | 3029 | 3017 | 3023 | 0.003 | 11.527 | 11.529 | 0.639 | 94.5 % | 0.0024 | 0.000 / 3.300 |
| mos_ff | sg13g2_LevelUp | 2217 | 2094 | 2155 | 0.020 | 11.371 | 11.391 | 0.501 | 95.6 % | 0.0092 | 0.000 / 3.300 |
| mos_sf | ls_up_x1 | 3597 | 4053 | 3825 | 0.002 | 11.575 | 11.578 | 0.688 | 94.1 % | 0.0023 | 0.000 / 3.300 |
| mos_sf | sg13g2_LevelUp | 2608 | 2514 | 2561 | 0.017 | 11.400 | 11.417 | 0.527 | 95.4 % | 0.0087 | 0.000 / 3.300 |
| mos_fs | ls_up_x1 | 3809 | 3255 | 3532 | 0.002 | 11.496 | 11.498 | 0.608 | 94.7 % | 0.0024 | 0.000 / 3.300 |
| mos_fs | sg13g2_LevelUp | 2773 | 2306 | 2540 | 0.017 | 11.340 | 11.357 | 0.467 | 95.9 % | 0.0091 | 0.000 / 3.300 |

At VDD 1.08 V (mos_ss, sizing check only) ours still switches full swing: delay 7.65 ns
(kit 3.63 ns).

Reading: with 49 % of the kit cell's transistor width, ls_up_x1 is 1.43x slower at tt (1.48x at
ss) into 1 pF and uses 0.15 uW more internal power (0.64 vs 0.49 uW). The paper's edge of KSF
over its 0.18 um rivals does not carry over to this kit cell, which is a different,
larger-sized cross-coupled design. Most internal power is the charge of the hv output stage
and of the nodes switched at 3.3 V.

## Static current (flow/static_current.py; runs/rep5_static_*)

Today's cell (round 5), Magic-extracted (build/ext/ls_up_x1.spice), all five MOS corners, 1.2 / 3.3 V.
State held 20 us after real A edges; static = |I_VDD| + |I_VDDH|; off-device leakage = sum of
|Id| over devices with Vgs < 0.3 V, each read from a 0 V ammeter at the terminal that is the
drain in the held state (the higher channel terminal of an nmos, the lower of a pmos; both
ends are probed, since the extractor names the two ends of a device arbitrarily and only
the drain carries the junction leakage); check static <= 10x the sum. All pass.

| corner | A | X (V) | I_VDD (A) | I_VDDH (A) | static (A) | off-device sum (A) | ratio |
|---|---|---|---|---|---|---|---|
| mos_tt | 0 | 0.000 | -1.009e-11 | -6.175e-12 | 1.626e-11 | 7.938e-12 | 2.05 |
| mos_tt | 1 | 3.300 | -2.559e-11 | -9.534e-13 | 2.654e-11 | 2.697e-11 | 0.98 |
| mos_ss | 0 | 0.000 | 1.712e-13 | -5.127e-12 | 5.298e-12 | 1.415e-12 | 3.74 |
| mos_ss | 1 | 3.300 | -1.417e-12 | -1.489e-13 | 1.566e-12 | 1.686e-12 | 0.93 |
| mos_ff | 0 | 0.000 | -6.754e-11 | -1.874e-11 | 8.627e-11 | 6.787e-11 | 1.27 |
| mos_ff | 1 | 3.300 | -2.797e-10 | -8.475e-12 | 2.881e-10 | 2.896e-10 | 0.99 |
| mos_sf | 0 | 0.000 | -1.125e-11 | -8.313e-12 | 1.956e-11 | 5.615e-12 | 3.48 |
| mos_sf | 1 | 3.300 | -8.727e-11 | -1.295e-12 | 8.856e-11 | 8.935e-11 | 0.99 |
| mos_fs | 0 | 0.000 | -1.791e-11 | -5.938e-12 | 2.385e-11 | 1.870e-11 | 1.28 |
| mos_fs | 1 | 3.300 | -6.254e-12 | -1.826e-12 | 8.080e-12 | 8.305e-12 | 0.97 |

kit sg13g2_LevelUp (io SPICE), mos_tt, same method: 181 pA (A=0, ratio 1.81), 171 pA (A=1, 0.98):
ls_up_x1 holds its states on 16 and 27 pA, about a tenth of the kit cell's (round 4's
0.15 um-keeper cell held them on 15 and 26 pA).
The A=0 ratios above 1 come from the VDD side: the lv pmos well/junction leakage, which no
drain ammeter sees. The check does fail when it should: tests/cases/ls_up_x1_weak_mn1.cdl
(fight, 23 uA) and ls_up_x1_leak_x.cdl (10 Mohm on X, X still at 3.299 V, 0.33 uA).

Extracted netlists: the bench has run on a Magic extraction of the kit cell
(runs/extract_sg13g2_LevelUp/sg13g2_LevelUp.spice, devices + C, from another worker's run),
at mos_tt. It gave delay 2666 ps, P internal 0.620 uW and efficiency 94.6 %, against 2521 ps,
0.489 uW and 95.7 % for the kit's schematic spice. ls_up_x1's extracted figures are in the
next section.

## Sizing, round 2

The new sizing in `cells/ls_up_x1.cdl` was picked from schematic sweeps (paper bench, plus 5 fF on n2), then checked on bslice layouts with Magic extraction. Run folders are under `runs/sz2*`; the chosen candidate is "E4".

| device | old | new |
|---|---|---|
| MI1N / MI1P (lv) | 0.30 / 0.50 | unchanged |
| MN1 (n2, g A) | 1.20u ng=2 | 1.80u ng=3 |
| MN3 (n4-m, g n1) | 1.20u ng=2 | 1.80u ng=3 |
| MN2 (m-VSS, g X) | 0.30u | 0.60u ng=1 |
| MP1 (n2, g n4) | 0.45u | 0.90u ng=1 |
| MP2 (n4, g n2) | 0.30u L=1.0 | unchanged |
| MP4 (n4, g X) | 0.30u L=0.45 | unchanged |
| MP3 keeper (n2, g X) | 0.30u L=1.0 | 0.30u L=0.75 |
| MI2N / MI2P | 1.20u ng=2 / 2.70u ng=3 | 3.00u ng=5 / 4.50u ng=5 |

All runs use the paper bench (1 pF, 1 MHz). The schematic rows are the bare CDL without the 5 fF.

| sizing | view | corner | t_LH / t_HL (ps) | delay (ps) | P internal (uW) | efficiency |
|---|---|---|---|---|---|---|
| old | schematic | tt | 3647 / 3551 | 3599 | 0.635 | 94.5 % |
| old | schematic | ss | 4561 / 4378 | 4469 | 0.655 | 94.3 % |
| old | extracted, 22 sites (10.56 x 7.56 = 79.8 um2) | tt | 3992 / 4382 | 4187 | 0.897 | 92.4 % |
| old | extracted | ss | 5065 / 5676 | 5370 | 0.953 | 92.0 % |
| new | schematic | tt | 2467 / 1662 | 2065 | 0.747 | 93.6 % |
| new | schematic | ss | 3095 / 1967 | 2531 | 0.749 | 93.6 % |
| new | extracted, 26 sites (12.48 x 7.56 = 94.3 um2) | tt | 2747 / 2112 | 2430 | 1.066 | 91.1 % |
| new | extracted | ss | 3490 / 2572 | 3031 | 1.089 | 90.9 % |
| kit sg13g2_LevelUp | io SPICE (95.2 um2 bbox) | tt / ss | 2651 / 2389; 3267 / 2773 | 2520; 3019 | 0.487; 0.478 | 95.7 %; 95.8 % |

Outcome: the delay goal is met at tt (2430 ps against the kit's 2520 ps) and matched at ss (3031 ps against 3019 ps). The area goal is met (94.3 um2 against 95.2 um2). The power goal is **not** met: internal power is 1.07 uW, 2.2x the kit's, and higher than the old sizing's 0.90 uW. `flow/static_current.py` passes at tt, ss, ff, sf and fs for the schematic. `tests/test_80_schematic_sim.py` passes. build/ is not regenerated, so the extracted section below and the figures that tests/test_30_cell_sim.py checks still describe the old layout. Re-run the build and `python -m flow.paper_bench --report` to update them.

A nearby candidate, "E3" (MI2N 2.40u ng=4, everything else the same), also fits in 26 sites. Extracted, it gives 2516 ps and 1.010 uW at tt and 3123 ps and 1.027 uW at ss. That is cheaper in power, but it has no delay margin at tt and is slower than the kit at ss.

What limited the sizing:
- **Width of the PMOS lanes.** The slice width is set by the PMOS lanes, not the NMOS lanes. MI2P with 4 fingers gives 25 sites, and with 5 fingers 27 sites. Getting back to 26 sites needed about 0.25 um off a long PMOS gate. Shortening MP2 or MP3 to L=0.45 gives 25 sites, but at L=0.45 MP2 makes t_HL 5.5 ns and MP3 adds about 0.35 uW. MP3 at L=0.75 was the least harmful trim. MP3 (w 0.3) cannot share the 0.9 um MI2P/MP1 strip, because a strip has one finger width. It therefore pays for its own strip ends.
- **Falling edge.** Extraction costs most on the X-falling edge (+450 to +540 ps). Measured wiring on n2 is about 8.6 fF, not 5 fF, and the layout adds junction area that the schematic leaves out. Widening MP1 did not help. Widening MN3 (pulls n4 down against MP2) and MI2N did.
- **Internal power.** In the schematic, per-device supply energy shows where internal power goes. About 0.28 pJ per cycle is MP1 charging n2, which is the gate load of the large MI2. MP3 fighting MN1 costs about 0.07 to 0.17 pJ for as long as X, with its 1 pF load, takes to rise. MP4 fighting MN2 costs about 0.06 to 0.1 pJ, and MI2 short-circuit current about 0.1 pJ. These fights are built into KSF: the keeper and MP4 are gated by the slow output X. The kit's cross-coupled pair releases on the fast internal node instead. The MI2 that the delay needs sets the n2 energy, so reaching 0.49 uW would need a change of topology, not a resizing.

## Sizing, round 3

Goal: the extracted delay at or below the kit cell's at tt and ss with margin, and less
internal power, in 26 sites. Each candidate ran end to end: bslice layout, Magic extraction,
paper bench at mos_tt and mos_ss on the extracted netlist, the schematic bench at mos_sf,
mos_fs and mos_ss with VDD 1.08 V, and `flow/static_current.py` at five corners. Figures are
extracted delay (ps) / internal power (uW).

| candidate | change from round 2 | sites | tt | ss | kit DRC |
|---|---|---|---|---|---|
| round 2 | - | 26 | 2430 / 1.066 | 3031 / 1.089 | clean |
| L1 | MI2P 3.6u/4, MN1 2.4u/4, MP3 L 3.0, MP2 L 1.5 | 26 | 2485 / 0.903 | 3041 / 0.886 | clean |
| N1 | L1 with MI2P 4.5u/5 | 26 | 2228 / 0.898 | 2720 / 0.878 | clean, LVS match |
| P3 | N1 with MP2 L 1.25, MP4 L 0.6 | 26 | 2221 / 0.879 | 2716 / 0.861 | clean |
| **Q1 (taken in round 3)** | **P3 with MI2N 2.4u/4** | **26** | **2373 / 0.865** | **2895 / 0.848** | **clean, LVS match** |
| K6 | keepers at w 0.15u (MP3 L 2.2) | 26 | 2358 / 0.748 | 2874 / 0.733 | fails (Cnt.g) |
| K9 | K6 with MP2 L 1.0, MP4 L 0.5, MI2N 2.4u/4 | 26 | 2485 / 0.731 | 3015 / 0.712 | fails (Cnt.c) |

Q1 also switches full swing on the extracted netlist at sf (2415 ps), fs (2371 ps), ff
(1997 ps) and at VDD 1.08 V mos_ss (3409 ps); its schematic internal power at tt is 0.579 uW.

Where the power went, per device supply energy (pJ a cycle; 1 pJ a cycle is 1 uW at 1 MHz):
- The keeper MP3 was the largest waste: its fight with MN1 lasts the whole slow rise of X.
  It cost 0.26 pJ in the round-2 cell and 0.06 pJ at L 3.0 um. Longer than about 3 um adds
  gate load on X and power rises again (6 um was worse).
- Four MN1 fingers sharpen n2's fall and cut the MI2 crowbar (back to 3 fingers: +0.04 uW);
  a weak MP2 speeds X's fall; MP1 and MN3 hardly matter; MI2N smaller trades 0.02 uW for
  about 100 ps.
- The rest is layout capacitance, not crowbar. Removing all extracted wiring C from Q1's
  netlist gives 0.598 uW (-0.267). Removing one coupling at a time gives almost exactly its
  C dV^2 f: X-n2 2.18 fF seeing a 6.6 V swing 0.093 uW (the largest), n2-n4 0.75 fF 0.029,
  A-n2 1.15 fF 0.020, n2-VDDH 1.58 fF 0.019. Extracted wiring C: n2 7.7 fF, X 6.3, n4 3.3,
  n1 4.1. Junction areas are about neutral.
- Keepers narrower than one contact's Activ (0.30 um) reach the kit cell's schematic power
  (K6, K9: schematic 0.46-0.48 uW) but bslice drew them with Cont outside Activ, and its
  own check did not see it. Round 4 teaches it the dog-bone.
- At the same sizes, placement alone moves power by about +-0.05 uW (how n2 and X are wired).

Reaching the kit's 0.49 uW therefore needs layout work (n2 short and away from X, narrow
keepers), not resizing.

## Sizing, round 4: narrow keepers as dog-bones

bslice now draws a finger narrower than one contact's Activ (Cnt.a + 2 Cnt.c = 0.30 um),
down to Act.a (0.15 um), as a dog-bone: the channel keeps the finger width and each contacted
diffusion widens to 0.30 um toward the rail, Gat.d clear of the gate, so the contact sits
Gat.d + Cnt.c = 0.14 um from the gate instead of Cnt.f. Its own check now tests every Cont's
enclosure (Cnt.c in Activ, Cnt.d in GatPoly, else Cnt.g). A finger below Act.a is refused
(BS-204). Layouts without a narrow finger are written byte for byte as before.
Same method as round 3; every layout below is kit DRC clean and LVS matches.

| candidate | change from Q1 (all with MP3, MP2, MP4 at w 0.15u) | sites | tt | ss | static tt / ss |
|---|---|---|---|---|---|
| Q1-narrow | nothing else | 26 | 2269 / 0.776 | 2748 / 0.754 | pass / pass |
| K9 | MI2P 3.6u/4, MP3 L 2.2, MP2 L 1.0, MP4 L 0.5 | 26 | 2492 / 0.738 | 3024 / 0.720 | pass / pass |
| C3 | MI2P 3.6u/4, MP2 L 1.1 | 26 | 2450 / 0.696 | 2970 / 0.676 | pass / pass |
| K6c | MI2P 3.6u/4, MP3 L 2.2, MP2 L 0.75, MP4 L 0.75 | 25 | 2448 / 0.683 | 2972 / 0.666 | pass / fail (11.0) |
| **K6e (taken)** | **K6c with MP2 L 0.9** | **26** | **2430 / 0.673** | **2947 / 0.656** | **pass / pass** |

K6e is today's cell: internal power 0.19 uW below Q1, delay still under the kit cell's at tt
and ss (the extracted section below has today's figures). On the extracted netlist it also
switches full swing at mos_sf (delay 2433 ps, 0.680 uW), mos_fs (2465 ps, 0.667 uW) and
mos_ff (2057 ps, 0.690 uW). The static check at mos_ss, A = 0, is the closest call of all these cells: about
3.7 pA remain at the end of the 20 us hold, which is node m still settling through MN3 (the
series node of the n4 pull-down), not a DC path; K6c's ratio 11.0 was read before the check
took the drain of each device from the held state rather than from the extractor's naming;
with that check K6e's ratio there is 4.36 (static table above).

## Sizing, round 5: every device inside its model's valid range

bslice now reads the valid W/L range of each kit model from the model files' "Valid range for
model" headers and refuses a schematic outside it: round 4's keepers (0.15 um hv PMOS) are
out, the hv model's least width is 0.30 um. 46 layouts were searched (bslice as it was
before the new planner, Magic extraction, the paper bench at mos_tt and mos_ss beside the kit
cell, static current at both; about 550 schematic runs before that), all full swing and
passing the static check; the kit cell in the same deck: 2523 ps tt, 3021 ps ss. L3/L2/L4 are
the keeper lengths MP3/MP2/MP4 in um.

| candidate | change (keepers 0.30 um) | sites | tt delay / P int (ps / uW) | ss delay / P int | schematic P tt |
|---|---|---|---|---|---|
| round 4 (0.15 um keepers, outside the model) | - | 26 | 2430 / 0.673 | 2947 / 0.656 | 0.456 |
| keepers only, L 2.2/1.25/0.6 | - | 26 | 2524 / 0.785 | 3077 / 0.772 (slower than the kit) | 0.551 |
| keepers only, L 3.0/0.9/0.75 ("kb") | - | 25 | 2552 / 0.798 | 3128 / 0.788 (slower) | 0.54 |
| kb, MN3 2.4u/4 | | 25 | 2533 / 0.820 | 3087 / 0.807 (slower) | 0.546 |
| **kb, MN3 2.4u/4, MN2 1.2u/2 (taken)** | | **25** | **2464 / 0.823** | **2994 / 0.806** | **0.564** |
| kb, MN2 1.2u/2 | | 25 | 2474 / 0.828 | 3015 / 0.812 | 0.562 |
| taken, MP4 L 0.6 | | 25 | 2457 / 0.843 | 2984 / 0.825 | 0.572 |
| kb, MI2P 4.5u/5 (fallback) | | 26 | 2372 / 0.855 | 2910 / 0.842 | 0.579 |
| round 3's Q1 | L 3.0/1.25/0.6, MI2P 4.5u/5 | 26 | 2372 / 0.864 | 2896 / 0.847 | 0.579 |

The taken sizing through today's planner (`plan_slice`), same benches:

| layout | sites | tt delay / P int | ss delay / P int | static tt / ss |
|---|---|---|---|---|
| planner's own chains (no `strip` hints) | 27 | 2494 / 0.890 | 3032 / 0.872 (slower than the kit) | pass / pass |
| hints: MP3 alone, MP2 + MP4 (the rest chained by the planner) | 26 | 2496 / 0.856 | 3036 / 0.839 (slower than the kit) | pass / pass |
| hints: MI2N+MN1, MN2+MN3, MP3, MP2+MP4 (MI2P and MP1 chained by the planner) | 26 | 2482 / 0.846 | 3017 / 0.829 | pass / pass |
| hints: round 4's floorplan (MI2N+MN1, MN2+MN3, MI2P+MP1, MP3, MP2+MP4) | 25 | 2451 / 0.833 | 2977 / 0.816 | pass / pass |
| the same, as `make` writes it (`max_sites 25`: another search path, same width) | 25 | 2474 / 0.841 | 3006 / 0.824 | pass / pass |

The recipe carries round 4's floorplan as `strip` hints and `max_sites 25`; the extracted
section below has the figures of the views `make` writes. Where the power goes (ammeters on
every VDDH-side device, extracted, mos_tt, pJ a cycle = uW): MI2P beyond the load 0.267
(round 4: 0.205), MP1 charging n2 0.295 (0.279), MP4 0.150 (0.108), MP3 0.059 (0.046), MP2
0.043 (0.028), VDD 0.010 (0.006). The wider keepers cost about 0.11 uW in the schematic
(MP3 0.046, MP2 0.024, MP4 0.011): their larger gates and the gate-drain coupling between n2
and X, which swing in opposite directions, more than the fight current. Removing every
extracted C gives 0.587 uW (0.823 with it), so wiring is still the largest single cost.
MP3's length has a flat optimum at 2.5-4 um. MI2P and MP1 at L 0.40 um (the hv pmos
minimum) would save 190 ps and 0.02 uW in the schematic but cost 2-6 sites in today's
placement model.

## Layout, CP-SAT model: one strap a device, shared tracks, CP-SAT

Same sizes (round 5). The new model joins each device's gate fingers with one poly strap and
one pad, a net's contacts in a strip with one Metal2 strap and one riser, lets nets share a
Metal3 track where their spans keep M3.b, and runs on CP-SAT; the 3.3 V NWell now runs to the
right edge (template, mirrored neighbours merge), and the ThickGateOx holds substrate ties.
Extracted, paper bench (mos_tt / mos_ss, delay ps / internal power uW):

| layout | sites | tt | ss |
|---|---|---|---|
| round 5 (z3 model, hints, NWell 0.90 um from the edge) | 25 | 2474 / 0.841 | 3006 / 0.824 |
| round 5 hints, NWell at the edge, z3 model (a run of that time) | 24 | 2506 / 0.87 | 3047 / (n/a) |
| CP-SAT model, no `strip` hints (as `make` writes it; extracted section below) | 22 | 2457 / 0.798 | 2984 / 0.780 |

With the strip hints of rounds 1-5 the new model also takes 24 sites (its lower bound with those
strips is 24); without them the planner's own chains place at their lower bound, 22 sites, so
the recipe has dropped them. 22 sites is 79.8 um2, 0.84x the kit cell's bounding box.

<!-- extracted:begin (python -m flow.paper_bench --report) -->
## Extracted layout (paper bench, first form)

Written by `python -m flow.paper_bench --report`, commit 7ed6a10, 2026-12-17, 8 cores (two ngspice at once; re-run it after a layout change; tests/test_31_paper_recheck.py re-simulates every row with its own bench (tests/paper_recheck.py, apart from this one) and holds every figure of this section to it).
Netlist: `build/ext/ls_up_x1.spice` (Magic, devices + C, 24 devices) of `build/lib/gds/ls_up_x1.gds`. The bench (1 MHz, 1 pF, 50 ps edges, VDD 1.2 V, VDDH 3.3 V, 27 C, Gear, max step 0.1 ns); sg13g2_LevelUp is the kit io SPICE in the same deck; the Magic-extracted kit cell (same extraction flow, from the kit GDS) runs alone in its own deck.

| corner | cell | t_LH (ps) | t_HL (ps) | delay (ps) | P_VDD (uW) | P_VDDH (uW) | P total (uW) | P internal (uW) | efficiency | X low / high (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| mos_tt | ls_up_x1 (extracted) | 2688.5 | 2238.8 | 2463.7 | 0.0091 | 11.6842 | 11.6933 | 0.8033 | 93.13 % | 0.000 / 3.300 |
| mos_tt | sg13g2_LevelUp | 2658.4 | 2388.0 | 2523.2 | 0.0168 | 11.3651 | 11.3819 | 0.4919 | 95.68 % | 0.000 / 3.300 |
| mos_tt | sg13g2_LevelUp (Magic-extracted) | 2776.9 | 2555.7 | 2666.3 | 0.0219 | 11.4874 | 11.5092 | 0.6192 | 94.62 % | 0.000 / 3.300 |
| mos_ss | ls_up_x1 (extracted) | 3306.6 | 2679.9 | 2993.2 | 0.0097 | 11.6657 | 11.6754 | 0.7854 | 93.27 % | 0.000 / 3.300 |
| mos_ss | sg13g2_LevelUp | 3271.8 | 2771.7 | 3021.7 | 0.0161 | 11.3533 | 11.3694 | 0.4794 | 95.78 % | 0.000 / 3.300 |
| mos_ss | sg13g2_LevelUp (Magic-extracted) | 3436.5 | 2984.7 | 3210.6 | 0.0221 | 11.4839 | 11.5060 | 0.6160 | 94.65 % | 0.000 / 3.300 |

| cell | outline | W x H (um) | area (um^2) | total transistor W (um) |
|---|---|---|---|---|
| ls_up_x1 | LEF SIZE (build/lib/lef) | 10.560 x 7.560 | 79.83 | 14.60 (extracted, 24 devices) |
| ls_up_x1 | GDS bbox of all layers | 10.590 x 8.000 | 84.72 | |
| sg13g2_LevelUp | GDS bbox of all layers (it has no prBoundary) | 4.750 x 20.040 | 95.19 | 17.70 (io SPICE, 8 devices) |

sg13g2_LevelUp has no LEF and no prBoundary: its outline is the bounding box of all its shapes in `libs.ref/sg13g2_io/gds/sg13g2_io.gds` (NWell and ThickGateOx overhang the Activ/Metal1 extent; in the io ring it sits inside a pad cell). The ls_up_x1 rows give its LEF SIZE and, like for like, its own GDS bbox.

At mos_tt the extracted ls_up_x1 is 0.98x the kit cell's delay (io SPICE) and 1.63x its internal power, in 0.84x its area (LEF SIZE vs kit bbox) and 0.82x its transistor width.
<!-- extracted:end -->

Why the extracted cell is slower than its schematic (mos_tt, 11.52 um layout, probe runs on
edited copies of the extracted netlist, not part of the script): with every parasitic C line removed from the extracted netlist
the bench gives t_LH 3659 / t_HL 3604 ps and P internal 0.646 uW, back at the schematic
figures; with only the junction parameters (as/ad/ps/pd) removed it stays at 3984 / 4511 ps.
So the wiring capacitance does it, and most of it sits on n2 (`a_589_80#`, the output
inverter's input, driven only by MP1's pulse and the long-L keeper): removing its 5.0 fF of
couplings gives 3670 / 4060 ps. No single coupling dominates (A-n2, X-n2 and VDDH-n2 are
1.2-1.3 fF each).
