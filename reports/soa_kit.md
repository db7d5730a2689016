# Safe operating area of the kit's level shifters

Written by `python -m flow.soa_check --report`, commit f895db3, 2026-12-17, 8 cores (two ngspice at once); the module's doc says what is run. Each kit cell is driven with the stimulus of the registry cell of its kind (the fastest slew and largest load of that cell's Liberty), from the kit's io SPICE (no layout parasitics). Our cells' own figures, on their extracted netlists, are in their datasheets (lib/doc). Limits: spec/signoff.toml [soa].

## sg13g2_LevelUp (stimulus of ls_up_x1, ls_up_x1_fast.lib)

ls_up_x1 (kitref_sg13g2_levelup, kitref_sg13g2_levelup.spi): mos_ff, VDD 1.32 V, VDDH 3.6 V, -40 C / 125 C; input slew 20 ps (full ramp 25 ps); loads 0 and 0.1 pF

| device | schematic | class | limit (V) | gs (V) | gd (V) | ds (V) | worst at | margin (V) |
|---|---|---|---|---|---|---|---|---|
| Xn_i_inv | Xn_i_inv | lv | 1.65 | 1.320 | 1.321 | 1.429 | ds, -40 C, load 0.1 pF | +0.221 |
| Xp_i_inv | Xp_i_inv | lv | 1.65 | 1.320 | 1.321 | 1.397 | ds, -40 C, load 0.1 pF | +0.253 |
| Xn_lvld_n | Xn_lvld_n | hv | 3.96 | 3.600 | 1.320 | 3.657 | ds, 125 C, load 0 pF | +0.303 |
| Xn_lvld | Xn_lvld | hv | 3.96 | 1.429 | 3.648 | 3.951 | ds, 125 C, load 0 pF | +0.009 |
| Xp_lvld_n | Xp_lvld_n | hv | 3.96 | 4.089 | 4.199 | 3.785 | gd, -40 C, load 0.1 pF | -0.239 |
| Xp_lvld | Xp_lvld | hv | 3.96 | 3.785 | 4.089 | 4.199 | ds, -40 C, load 0.1 pF | -0.239 |
| Xn_lvld_n_inv | Xn_lvld_n_inv | hv | 3.96 | 3.780 | 3.657 | 3.639 | gs, 125 C, load 0 pF | +0.180 |
| Xp_lvld_n_inv | Xp_lvld_n_inv | hv | 3.96 | 3.780 | 3.785 | 3.642 | gd, 125 C, load 0.1 pF | +0.175 |


Worst: lv Xn_i_inv |Vds| 1.429 V (limit 1.65, margin +0.221 V); hv Xp_lvld_n |Vgd| 4.199 V (limit 3.96, margin -0.239 V). Verdict against the spec's limits: fail.

## sg13g2_LevelDown core (stimulus of ls_dn_x1, ls_dn_x1_fast.lib)

ls_dn_x1 (kitref_sg13g2_leveldown_core, kitref_sg13g2_leveldown_core.spi): mos_ff, VDD 1.32 V, VDDH 3.6 V, -40 C / 125 C; input slew 20 ps (full ramp 25 ps); loads 0 and 0.1 pF

| device | schematic | class | limit (V) | gs (V) | gd (V) | ds (V) | worst at | margin (V) |
|---|---|---|---|---|---|---|---|---|
| Xn_hvinv | Xn_hvinv | hv | 3.96 | 3.600 | 3.600 | 1.776 | gs, -40 C, load 0 pF | +0.360 |
| Xp_hvinv | Xp_hvinv | hv | 3.96 | 3.600 | 2.280 | 1.983 | gs, -40 C, load 0 pF | +0.360 |
| Xn_lvinv | Xn_lvinv | lv | 1.65 | 1.776 | 1.960 | 1.335 | gd, 125 C, load 0.1 pF | -0.310 |
| Xp_lvinv | Xp_lvinv | lv | 1.65 | 1.983 | 1.960 | 1.454 | gs, 125 C, load 0 pF | -0.333 |


Worst: lv Xp_lvinv |Vgs| 1.983 V (limit 1.65, margin -0.333 V); hv Xn_hvinv |Vgs| 3.600 V (limit 3.96, margin +0.360 V). Verdict against the spec's limits: fail.
