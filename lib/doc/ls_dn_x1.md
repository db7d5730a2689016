# ls_dn_x1

Level shifter slice (HL, combinational), 3.3 V (VDDH) in, 1.2 V (VDD) out; X = A. One bit per slice.

## Template (sg13g2_slice.tmpl)

| item | value |
|---|---|
| pitch | 7.560 um = 2 rows of 3.780 um |
| width | 20 sites of 0.480 um = 9.600 um |
| width / lower bound | 20 / 20 sites = 1.00 (bound: wells, ThickGateOx and the busiest lane regions packed in two rows; proven least at the solver's model) |
| area | 72.576 um2 |
| rails | Metal1, 0.440 um: VSS at y=0 and y=7.560, VDD at y=3.780 |
| VDDH | Metal3 track at y=3.780, 0.380 um wide, full width |
| pins | signals on Metal2 tracks x = 0.000 + k x 0.480 um |
| NWell gap | no 3.3 V NWell (no PMOS body is VDDH); the 1.2 V NWell ends at least 1.800 um from the right edge, 1.800 um (NW.b1) from a mirrored neighbour's 3.3 V NWell |
| taps | ptap1 under both VSS rails, ntap1 under VDD (1.2 V NWell) |
| abutment | stacked slices R0 (VSS shared); side by side mirrored (MY); left edge faces 1.2 V core rows; the column runs the core's full height: no core cell directly above or below a slice (their row-edge taps would overlap ours) |

## Pins

| pin | direction | domain | layer |
|---|---|---|---|
| A | input | VDDH 3.3 V | Metal2 at x=7.680 |
| X | output | VDD 1.2 V | Metal2 at x=4.800 |
| VDD | power | 1.2 V | Metal1 rail |
| VDDH | power | 3.3 V | Metal3 track |
| VSS | ground | 0 V | Metal1 rails |

## Ratings (spec/signoff.toml, the same in every corner's Liberty)

| item | value |
|---|---|
| VDD operating range | 1.08 .. 1.32 V |
| VDDH operating range | 3 .. 3.6 V |
| max transition | 1 ns (spec limit 1 ns, table's last slew 1 ns) |

## Devices (schematic ls_dn_x1, fingers as drawn)

| device | model | W um | L um | fingers | d g s |
|---|---|---|---|---|---|
| MI1N | sg13_hv_nmos | 0.300 | 0.450 | 1 | n1 A VSS |
| MI1P | sg13_hv_pmos | 2.000 | 0.400 | 2 | n1 A VDD |
| MI2N | sg13_lv_nmos | 4.240 | 0.130 | 8 | X n1 VSS |
| MI2P | sg13_lv_pmos | 6.000 | 0.130 | 8 | X n1 VDD |

## Timing, typ (mos_tt, 1.2 V / 3.3 V, 25 C)

A->X at input slew 0.1 ns, load 0.02 pF: rise 0.241 ns, fall 0.737 ns. Input capacitance of A: 5.1971 fF. Leakage A=0: 0.44469 nW. Leakage A=1: 0.20996 nW. Cell leakage (mean of the states): 0.32732 nW. max_capacitance of X: 0.1 pF (transition within 1 ns).

## Timing, slow (mos_ss, 1.08 V / 3 V, 125 C)

A->X at input slew 0.1 ns, load 0.02 pF: rise 0.359 ns, fall 1.161 ns. Input capacitance of A: 5.0186 fF. Leakage A=0: 2.547 nW. Leakage A=1: 0.67897 nW. Cell leakage (mean of the states): 1.613 nW. max_capacitance of X: 0.1 pF (transition within 1 ns).

## Timing, fast (mos_ff, 1.32 V / 3.6 V, -40 C)

A->X at input slew 0.1 ns, load 0.02 pF: rise 0.175 ns, fall 0.457 ns. Input capacitance of A: 5.4288 fF. Leakage A=0: 0.81787 nW. Leakage A=1: 0.39015 nW. Cell leakage (mean of the states): 0.60401 nW. max_capacitance of X: 0.1 pF (transition within 1 ns).

## Independent bench (flow/liberty_bench.py): worst Liberty / simulated ratio per entry type

Its own decks and measurement code, at each table's index corners and one interior point; it fails a value beyond 5 % (2 ps for timing).

| entry | typ | slow | fast |
|---|---|---|---|
| cell_rise | 1.0000 | 1.0000 | 1.0000 |
| cell_fall | 1.0001 | 1.0000 | 1.0001 |
| rise_transition | 0.9996 | 0.9997 | 0.9991 |
| fall_transition | 0.9997 | 1.0001 | 1.0004 |
| rise_power | 1.0023 | 1.0034 | 1.0028 |
| fall_power | 0.9996 | 0.9987 | 0.9995 |
| capacitance | 1.0021 | 1.0017 | 1.0008 |
| leakage_power | 1.0000 | 1.0000 | 1.0000 |
| cell_leakage_power | 1.0000 | 1.0000 | 1.0000 |

## Safe operating area (flow/soa_check.py; limits: spec/signoff.toml [soa])

Extracted netlist, mos_ff, VDD 1.32 V, VDDH 3.6 V, -40 C and 125 C; every input through every state twice at the Liberty's fastest slew (0.02 ns); outputs unloaded and at the largest table load (0.1 pF). Per device the peak over time of |Vgs|, |Vgd| and |Vds|; the worst of each oxide class:

| class | limit | worst device | pair | peak | margin | at |
|---|---|---|---|---|---|---|
| thin oxide (sg13_lv) | 1.65 V | MI2P | Vgd | 1.534 V | +0.116 V | 125 C, load 0 pF |
| thick oxide (sg13_hv) | 3.96 V | MI1N | Vgd | 3.600 V | +0.360 V | -40 C, load 0 pF |
