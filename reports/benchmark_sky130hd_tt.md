# Benchmark sky130hd tt

Written by the benchmark command, `brisk-victim --build /tmp/s4/bench benchmark --kit sky130hd --corner tt --jobs 4 --repeats 1`, at commit 6401c01, on a machine with 8 cores (4 available to the process) and with 4 jobs.

The study (`brisk-victim characterise`) is compared with a brute-force sweep (`brisk-victim sweep`) of the same cells. The sweep runs every point of the kit's grid for each side state and input edge through the batched runner, and it refines that grid from its own simulated midpoints and cell centres by the rule of the Liberty writer, counting every run. Each command ran as a child process in its own emptied build folder, so each started from an empty cache, and sweep and study alternated over 1 repeats. CPU seconds are user and system time with child processes included.

The study's count is its timing runs, training and held-out with reruns included. Its CPU seconds also hold the pin-capacitance runs and the assembly of the Liberty tables, neither of which the sweep has.

## Results

Run counts are those of the first repeat, and CPU and wall seconds are medians over the repeats. The study must use at most 0.33 of the sweep's runs and at most 0.50 of its CPU seconds, both judged on the totals.

| cell | sweep runs | study runs | runs ratio | sweep CPU s | study CPU s | CPU ratio | sweep wall s | study wall s | wall ratio |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | 1176 | 96 | 0.08 | 552.0 | 76.9 | 0.14 | 194.9 | 31.3 | 0.16 |
| sky130_fd_sc_hd__a21oi_1 | 4006 | 452 | 0.11 | 619.7 | 119.7 | 0.19 | 247.5 | 59.8 | 0.24 |
| sky130_fd_sc_hd__mux2_2 | 2627 | 562 | 0.21 | 997.1 | 254.2 | 0.25 | 314.5 | 99.8 | 0.32 |
| sky130_fd_sc_hd__fa_1 | 7647 | 1587 | 0.21 | 4143.1 | 1179.8 | 0.28 | 1316.0 | 420.9 | 0.32 |
| sky130_fd_sc_hd__nand2_1 | 1940 | 192 | 0.10 | 288.3 | 48.0 | 0.17 | 117.1 | 24.8 | 0.21 |
| sky130_fd_sc_hd__buf_1 | 416 | 88 | 0.21 | 72.0 | 31.5 | 0.44 | 30.4 | 16.8 | 0.55 |
| total | 17812 | 2977 | 0.17 | 6672.2 | 1710.1 | 0.26 | 2220.4 | 653.3 | 0.29 |

| figure | study / sweep | bound | verdict |
|---|---|---|---|
| runs | 0.17 | 0.33 | met |
| CPU seconds | 0.26 | 0.50 | met |

## Each repeat

| repeat | cell | sweep CPU s | study CPU s | sweep wall s | study wall s |
|---|---|---|---|---|---|
| 1 | sky130_fd_sc_hd__clkinv_8 | 552.0 | 76.9 | 194.9 | 31.3 |
| 1 | sky130_fd_sc_hd__a21oi_1 | 619.7 | 119.7 | 247.5 | 59.8 |
| 1 | sky130_fd_sc_hd__mux2_2 | 997.1 | 254.2 | 314.5 | 99.8 |
| 1 | sky130_fd_sc_hd__fa_1 | 4143.1 | 1179.8 | 1316.0 | 420.9 |
| 1 | sky130_fd_sc_hd__nand2_1 | 288.3 | 48.0 | 117.1 | 24.8 |
| 1 | sky130_fd_sc_hd__buf_1 | 72.0 | 31.5 | 30.4 | 16.8 |
| 1 | total | 6672.2 | 1710.1 | 2220.4 | 653.3 |
