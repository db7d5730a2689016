# Figures not yet met

One row a figure; the command measures it. A row is deleted in the commit that meets it.
No release is cut while this table holds a row.

| figure | target | measured now | command |
|---|---|---|---|
| ls_up_x1 internal power, extracted, 1 pF, 1 MHz, mos_tt | <= sg13g2_LevelUp's in the same deck (0.49 uW) | 0.80 uW (1.63x), keepers at the hv model's least width 0.30 um | `PDK=ihp-sg13g2 .venv/bin/python -m flow.paper_bench --report` (reports/ls_up_x1_paper.md) |
| ls_dn_x1 delay, extracted, 1 pF, 1 MHz, mos_tt / mos_ss | <= the sg13g2_LevelDown core's in the same deck (840 / 1048 ps) | 1031 / 1296 ps (1.23x / 1.24x); X's fall through MI1P, whose width the safe-operating limit holds down at the 0.02 ns slew (a 24-site sizing meets the delay with 0.014 V of margin and fails on its schematic; reports/ls_dn_x1_paper.md, "Sizing on the extracted layout") | `PDK=ihp-sg13g2 .venv/bin/python -m flow.paper_bench --report --cell ls_dn_x1` (reports/ls_dn_x1_paper.md) |
| ls_dn_x1 internal power, extracted, 1 pF, 1 MHz, mos_tt | <= the sg13g2_LevelDown core's in the same deck (0.056 uW) | 0.075 uW (1.35x); 0.047 uW on the schematic: the wiring on n1 | `PDK=ihp-sg13g2 .venv/bin/python -m flow.paper_bench --report --cell ls_dn_x1` (reports/ls_dn_x1_paper.md) |
