# Figures not yet met

One row a figure; the command measures it. A row is deleted in the commit that meets it.
No release is cut while this table holds a row.

| figure | target | measured now | command |
|---|---|---|---|
| ls_up_x1 internal power, extracted, 1 pF, 1 MHz, mos_tt | <= sg13g2_LevelUp's in the same deck (0.49 uW) | 0.80 uW (1.63x), keepers at the hv model's least width 0.30 um | `PDK=ihp-sg13g2 .venv/bin/python -m flow.paper_bench --report` (reports/ls_up_x1_paper.md) |
