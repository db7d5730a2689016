# ls_up_x4

Level shifter slice (LH, combinational), 1.2 V (VDD) in, 3.3 V (VDDH) out; X = A. One bit per slice.

## Template (sg13g2_slice.tmpl)

| item | value |
|---|---|
| pitch | 7.560 um = 2 rows of 3.780 um |
| width | 49 sites of 0.480 um = 23.520 um |
| width / lower bound | 49 / 44 sites = 1.11 (bound: wells, ThickGateOx and the busiest lane regions packed in two rows; proven least at the solver's model) |
| area | 177.811 um2 |
| rails | Metal1, 0.440 um: VSS at y=0 and y=7.560, VDD at y=3.780 |
| VDDH | Metal3 track at y=3.780, 0.380 um wide, full width |
| pins | signals on Metal2 tracks x = 0.000 + k x 0.480 um |
| NWell gap | 1.800 um between the 1.2 V and the 3.3 V NWell (NW.b1); the 3.3 V NWell runs to the right edge and merges with the mirrored neighbour's (both VDDH) |
| taps | ptap1 under both VSS rails, ntap1 under VDD (1.2 V NWell) and one in the 3.3 V NWell (to VDDH) |
| abutment | stacked slices R0 (VSS shared); side by side mirrored (MY); left edge faces 1.2 V core rows; the column runs the core's full height: no core cell directly above or below a slice (their row-edge taps would overlap ours) |

## Pins

| pin | direction | domain | layer |
|---|---|---|---|
| A | input | VDD 1.2 V | Metal2 at x=0.480 |
| X | output | VDDH 3.3 V | Metal2 at x=21.600 |
| VDD | power | 1.2 V | Metal1 rail |
| VDDH | power | 3.3 V | Metal3 track |
| VSS | ground | 0 V | Metal1 rails |

## Ratings (spec/signoff.toml, the same in every corner's Liberty)

| item | value |
|---|---|
| VDD operating range | 1.08 .. 1.32 V |
| VDDH operating range | 3 .. 3.6 V |
| max transition | 1 ns (spec limit 1 ns, table's last slew 1 ns) |

## Devices (schematic ls_up_x4, fingers as drawn)

| device | model | W um | L um | fingers | d g s |
|---|---|---|---|---|---|
| MI1N | sg13_lv_nmos | 0.300 | 0.130 | 1 | n1 A VSS |
| MI1P | sg13_lv_pmos | 0.700 | 0.130 | 1 | n1 A VDD |
| MN1a | sg13_hv_nmos | 4.800 | 0.450 | 8 | n2 A VSS |
| MN1b | sg13_hv_nmos | 4.800 | 0.450 | 8 | n2 A VSS |
| MN3 | sg13_hv_nmos | 3.600 | 0.450 | 6 | n4 n1 m |
| MN2 | sg13_hv_nmos | 1.200 | 0.450 | 2 | m X VSS |
| MP1 | sg13_hv_pmos | 3.600 | 0.400 | 4 | n2 n4 VDDH |
| MP2 | sg13_hv_pmos | 0.300 | 1.500 | 1 | n4 n2 VDDH |
| MP4 | sg13_hv_pmos | 0.300 | 0.750 | 1 | n4 X VDDH |
| MP3 | sg13_hv_pmos | 0.300 | 2.000 | 1 | n2 X VDDH |
| MI2Na | sg13_hv_nmos | 4.800 | 0.450 | 8 | X n2 VSS |
| MI2Nb | sg13_hv_nmos | 4.800 | 0.450 | 8 | X n2 VSS |
| MI2Pa | sg13_hv_pmos | 7.200 | 0.450 | 8 | X n2 VDDH |
| MI2Pb | sg13_hv_pmos | 7.200 | 0.450 | 8 | X n2 VDDH |

## Timing, typ (mos_tt, 1.2 V / 3.3 V, 25 C)

A->X at input slew 0.1 ns, load 0.08 pF: rise 0.442 ns, fall 0.908 ns. Input capacitance of A: 43.807 fF. Leakage A=0: 0.034046 nW. Leakage A=1: 0.045792 nW. Cell leakage (mean of the states): 0.039919 nW. max_capacitance of X: 0.3 pF (transition within 1 ns).

## Timing, slow (mos_ss, 1.08 V / 3 V, 125 C)

A->X at input slew 0.1 ns, load 0.08 pF: rise 0.852 ns, fall 1.620 ns. Input capacitance of A: 42.548 fF. Leakage A=0: 1.1828 nW. Leakage A=1: 0.92333 nW. Cell leakage (mean of the states): 1.0531 nW. max_capacitance of X: 0.3 pF (transition within 1 ns).

## Timing, fast (mos_ff, 1.32 V / 3.6 V, -40 C)

A->X at input slew 0.1 ns, load 0.08 pF: rise 0.265 ns, fall 0.556 ns. Input capacitance of A: 46.435 fF. Leakage A=0: 0.1347 nW. Leakage A=1: 0.048007 nW. Cell leakage (mean of the states): 0.091353 nW. max_capacitance of X: 0.3 pF (transition within 1 ns).

## Independent bench (flow/liberty_bench.py): worst Liberty / simulated ratio per entry type

Its own decks and measurement code, at each table's index corners and one interior point; it fails a value beyond 5 % (2 ps for timing).

| entry | typ | slow | fast |
|---|---|---|---|
| cell_rise | 1.0000 | 1.0000 | 1.0001 |
| cell_fall | 1.0001 | 0.9998 | 1.0001 |
| rise_transition | 1.0003 | 1.0000 | 1.0012 |
| fall_transition | 1.0018 | 1.0006 | 0.9995 |
| rise_power | 1.0002 | 0.9996 | 1.0004 |
| fall_power | 1.0052 | 1.0072 | 1.0028 |
| capacitance | 1.0007 | 1.0012 | 1.0006 |
| leakage_power | 1.0000 | 1.0000 | 1.0000 |
| cell_leakage_power | 1.0000 | 1.0000 | 1.0000 |

## Safe operating area (flow/soa_check.py; limits: spec/signoff.toml [soa])

Extracted netlist, mos_ff, VDD 1.32 V, VDDH 3.6 V, -40 C and 125 C; every input through every state twice at the Liberty's fastest slew (0.02 ns); outputs unloaded and at the largest table load (0.4 pF). Per device the peak over time of |Vgs|, |Vgd| and |Vds|; the worst of each oxide class:

| class | limit | worst device | pair | peak | margin | at |
|---|---|---|---|---|---|---|
| thin oxide (sg13_lv) | 1.65 V | MI1N | Vds | 1.555 V | +0.095 V | 125 C, load 0.4 pF |
| thick oxide (sg13_hv) | 3.96 V | MP1 | Vgd | 3.829 V | +0.131 V | 125 C, load 0.4 pF |
