# Benchmark (`make bench`, flow/bench.py)

2026-12-18, machine with 8 cores, tree of commit a8bf07b. bslice cpu s: user + system seconds of one bslice run (width proof, then Metal2 length); width cpu s: of a second run that stops after the width proof (--length-dtime 0); characterisation per corner: wall / CPU seconds of flow.characterize on build/ext/<cell>.spice (2 ngspice at a time). The other columns are bslice's `bslice-stats:` line.

| cell | devices | terminals | nets | sites | bound_sites | dtime | m2_um | bslice cpu s | width cpu s | char typ s wall/cpu | char slow s wall/cpu | char fast s wall/cpu |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ls_dlat_x1 | 27 | 67 | 13 | 36 | 33 | 6.729 | 67.545 | 22.03 | 3.80 | 205.1 / 406.9 | 232.6 / 459.4 | 214.3 / 425.9 |
| ls_dn_x1 | 4 | 8 | 3 | 20 | 20 | 0.001 | 4.360 | 0.04 | 0.04 | 15.9 / 30.8 | 18.9 / 35.9 | 16.4 / 31.4 |
| ls_up_x1 | 11 | 31 | 6 | 22 | 22 | 0.195 | 34.565 | 0.48 | 0.20 | 23.5 / 45.7 | 22.1 / 43.7 | 20.7 / 40.4 |
| ls_up_x4 | 14 | 48 | 6 | 49 | 44 | 3.190 | 52.480 | 11.43 | 2.98 | 68.9 / 131.3 | 64.6 / 123.2 | 63.5 / 121.1 |
| tst_stress_x2 | 26 | 69 | 14 | 55 | 35 | 5.581 | 72.865 | 18.57 | 4.78 | - | - | - |
