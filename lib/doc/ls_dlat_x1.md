# ls_dlat_x1

Level shifter slice (LH, latch), 1.2 V (VDD) in, 3.3 V (VDDH) out; Q = IQ (latch: IQ follows D while CLK is high). One bit per slice.

## Template (sg13g2_slice.tmpl)

| item | value |
|---|---|
| pitch | 7.560 um = 2 rows of 3.780 um |
| width | 36 sites of 0.480 um = 17.280 um |
| width / lower bound | 36 / 33 sites = 1.09 (bound: wells, ThickGateOx and the busiest lane regions packed in two rows; proven least at the solver's model) |
| area | 130.637 um2 |
| rails | Metal1, 0.440 um: VSS at y=0 and y=7.560, VDD at y=3.780 |
| VDDH | Metal3 track at y=3.780, 0.380 um wide, full width |
| pins | signals on Metal2 tracks x = 0.000 + k x 0.480 um |
| NWell gap | 1.800 um between the 1.2 V and the 3.3 V NWell (NW.b1); the 3.3 V NWell runs to the right edge and merges with the mirrored neighbour's (both VDDH) |
| taps | ptap1 under both VSS rails, ntap1 under VDD (1.2 V NWell) and one in the 3.3 V NWell (to VDDH) |
| abutment | stacked slices R0 (VSS shared); side by side mirrored (MY); left edge faces 1.2 V core rows; the column runs the core's full height: no core cell directly above or below a slice (their row-edge taps would overlap ours) |

## Pins

| pin | direction | domain | layer |
|---|---|---|---|
| D | input | VDD 1.2 V | Metal2 at x=0.480 |
| CLK | input | VDDH 3.3 V | Metal2 at x=1.440 |
| Q | output | VDDH 3.3 V | Metal2 at x=12.960 |
| VDD | power | 1.2 V | Metal1 rail |
| VDDH | power | 3.3 V | Metal3 track |
| VSS | ground | 0 V | Metal1 rails |

## Ratings (spec/signoff.toml, the same in every corner's Liberty)

| item | value |
|---|---|
| VDD operating range | 1.08 .. 1.32 V |
| VDDH operating range | 3 .. 3.6 V |
| max transition | 1 ns (spec limit 1 ns, table's last slew 1 ns) |

## Devices (schematic ls_dlat_x1, fingers as drawn)

| device | model | W um | L um | fingers | d g s |
|---|---|---|---|---|---|
| MI1N | sg13_lv_nmos | 0.300 | 0.130 | 1 | n1 D VSS |
| MI1P | sg13_lv_pmos | 0.500 | 0.130 | 1 | n1 D VDD |
| MN1 | sg13_hv_nmos | 2.400 | 0.450 | 4 | n2 D VSS |
| MN3 | sg13_hv_nmos | 2.400 | 0.450 | 4 | n4 n1 m |
| MN2 | sg13_hv_nmos | 1.200 | 0.450 | 2 | m x VSS |
| MP1 | sg13_hv_pmos | 0.900 | 0.450 | 1 | n2 n4 VDDH |
| MP2 | sg13_hv_pmos | 0.300 | 0.900 | 1 | n4 n2 VDDH |
| MP4 | sg13_hv_pmos | 0.300 | 0.750 | 1 | n4 x VDDH |
| MP3 | sg13_hv_pmos | 0.300 | 3.000 | 1 | n2 x VDDH |
| MXN | sg13_hv_nmos | 1.200 | 0.450 | 2 | x n2 VSS |
| MXP | sg13_hv_pmos | 1.800 | 0.450 | 2 | x n2 VDDH |
| MCN | sg13_hv_nmos | 0.300 | 0.450 | 1 | clkb CLK VSS |
| MCP | sg13_hv_pmos | 0.300 | 0.400 | 1 | clkb CLK VDDH |
| MCCN | sg13_hv_nmos | 0.300 | 0.450 | 1 | clkbb clkb VSS |
| MCCP | sg13_hv_pmos | 0.600 | 0.450 | 1 | clkbb clkb VDDH |
| MTN1 | sg13_hv_nmos | 0.600 | 0.450 | 1 | t1 x VSS |
| MTN2 | sg13_hv_nmos | 0.600 | 0.450 | 1 | qi clkbb t1 |
| MTP1 | sg13_hv_pmos | 1.200 | 0.450 | 2 | t2 x VDDH |
| MTP2 | sg13_hv_pmos | 1.200 | 0.450 | 2 | qi clkb t2 |
| MBN | sg13_hv_nmos | 0.300 | 0.450 | 1 | qb qi VSS |
| MBP | sg13_hv_pmos | 0.300 | 0.400 | 1 | qb qi VDDH |
| MFN1 | sg13_hv_nmos | 0.300 | 0.600 | 1 | f1 qb VSS |
| MFN2 | sg13_hv_nmos | 0.300 | 0.450 | 1 | qi clkb f1 |
| MFP1 | sg13_hv_pmos | 0.300 | 0.400 | 1 | f2 qb VDDH |
| MFP2 | sg13_hv_pmos | 0.300 | 0.400 | 1 | qi clkbb f2 |
| MON | sg13_hv_nmos | 2.400 | 0.450 | 4 | Q qi VSS |
| MOP | sg13_hv_pmos | 3.600 | 0.450 | 4 | Q qi VDDH |

## Timing, typ (mos_tt, 1.2 V / 3.3 V, 25 C)

D->Q at input slew 0.2 ns, load 0.02 pF: rise 1.036 ns, fall 1.414 ns. CLK->Q at input slew 0.2 ns, load 0.02 pF: rise 0.852 ns, fall 0.657 ns. setup_falling of D against CLK at slews 0.2 ns: D rising 0.445 ns, falling 1.148 ns. hold_falling of D against CLK at slews 0.2 ns: D rising -0.344 ns, falling -1.016 ns. Least CLK high pulse (min_pulse_width) at slew 0.2 ns: 0.438 ns. Input capacitance of D: 13.888 fF. Input capacitance of CLK: 3.4604 fF. Leakage D=0,CLK=0,Q=0: 0.021178 nW. Leakage D=0,CLK=0,Q=1: 0.020129 nW. Leakage D=0,CLK=1,Q=0: 0.0213 nW. Leakage D=1,CLK=0,Q=0: 0.034532 nW. Leakage D=1,CLK=0,Q=1: 0.033039 nW. Leakage D=1,CLK=1,Q=1: 0.032579 nW. Cell leakage (mean of the states): 0.027126 nW. max_capacitance of Q: 0.1 pF (transition within 1 ns).

## Timing, slow (mos_ss, 1.08 V / 3 V, 125 C)

D->Q at input slew 0.2 ns, load 0.02 pF: rise 1.782 ns, fall 2.473 ns. CLK->Q at input slew 0.2 ns, load 0.02 pF: rise 1.288 ns, fall 1.017 ns. setup_falling of D against CLK at slews 0.2 ns: D rising 0.875 ns, falling 2.055 ns. hold_falling of D against CLK at slews 0.2 ns: D rising -0.727 ns, falling -1.867 ns. Least CLK high pulse (min_pulse_width) at slew 0.2 ns: 0.664 ns. Input capacitance of D: 13.412 fF. Input capacitance of CLK: 3.3994 fF. Leakage D=0,CLK=0,Q=0: 0.53887 nW. Leakage D=0,CLK=0,Q=1: 0.48228 nW. Leakage D=0,CLK=1,Q=0: 0.5413 nW. Leakage D=1,CLK=0,Q=0: 0.68974 nW. Leakage D=1,CLK=0,Q=1: 0.58697 nW. Leakage D=1,CLK=1,Q=1: 0.61921 nW. Cell leakage (mean of the states): 0.5764 nW. max_capacitance of Q: 0.1 pF (transition within 1 ns).

## Timing, fast (mos_ff, 1.32 V / 3.6 V, -40 C)

D->Q at input slew 0.2 ns, load 0.02 pF: rise 0.695 ns, fall 0.906 ns. CLK->Q at input slew 0.2 ns, load 0.02 pF: rise 0.622 ns, fall 0.465 ns. setup_falling of D against CLK at slews 0.2 ns: D rising 0.258 ns, falling 0.703 ns. hold_falling of D against CLK at slews 0.2 ns: D rising -0.188 ns, falling -0.609 ns. Least CLK high pulse (min_pulse_width) at slew 0.2 ns: 0.305 ns. Input capacitance of D: 15.271 fF. Input capacitance of CLK: 3.5343 fF. Leakage D=0,CLK=0,Q=0: 0.069647 nW. Leakage D=0,CLK=0,Q=1: 0.052794 nW. Leakage D=0,CLK=1,Q=0: 0.067764 nW. Leakage D=1,CLK=0,Q=0: 0.055678 nW. Leakage D=1,CLK=0,Q=1: 0.038789 nW. Leakage D=1,CLK=1,Q=1: 0.031632 nW. Cell leakage (mean of the states): 0.052717 nW. max_capacitance of Q: 0.1 pF (transition within 1 ns).

## Independent bench (flow/liberty_bench.py): worst Liberty / simulated ratio per entry type

Its own decks and measurement code, at each table's index corners and one interior point; it fails a value beyond 5 % (2 ps for timing); a latch's setup, hold and pulse width against its own capture boundary, each within the window flow/liberty_bench.py states (the ratio is the Liberty's value over the boundary).

| entry | typ | slow | fast |
|---|---|---|---|
| cell_rise | 1.0005 | 1.0008 | 1.0004 |
| cell_fall | 1.0007 | 1.0015 | 1.0004 |
| rise_transition | 0.9999 | 0.9998 | 1.0006 |
| fall_transition | 1.0006 | 1.0014 | 0.9973 |
| rise_power | 0.9990 | 0.9981 | 0.9994 |
| fall_power | 0.9967 | 0.9921 | 0.9990 |
| capacitance | 0.9985 | 0.9974 | 0.9991 |
| leakage_power | 1.0000 | 1.0000 | 1.0000 |
| cell_leakage_power | 1.0000 | 1.0000 | 1.0000 |
| setup_rise | 1.0233 | 1.0064 | 0.6693 |
| setup_fall | 1.0010 | 1.0029 | 1.0064 |
| hold_rise | 0.4202 | 0.7465 | 6.9747 |
| hold_fall | 0.8710 | 0.9045 | 0.8272 |
| min_pulse_width | 1.0099 | 1.0045 | 1.0223 |

## Safe operating area (flow/soa_check.py; limits: spec/signoff.toml [soa])

Extracted netlist, mos_ff, VDD 1.32 V, VDDH 3.6 V, -40 C and 125 C; every input through every state twice at the Liberty's fastest slew (0.05 ns); outputs unloaded and at the largest table load (0.1 pF). Per device the peak over time of |Vgs|, |Vgd| and |Vds|; the worst of each oxide class:

| class | limit | worst device | pair | peak | margin | at |
|---|---|---|---|---|---|---|
| thin oxide (sg13_lv) | 1.65 V | MI1N | Vds | 1.452 V | +0.198 V | -40 C, load 0.1 pF |
| thick oxide (sg13_hv) | 3.96 V | MFN2 | Vds | 3.936 V | +0.024 V | -40 C, load 0 pF |
