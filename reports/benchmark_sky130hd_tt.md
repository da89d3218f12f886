# Benchmark sky130hd tt

Written by the benchmark command, `brisk-victim benchmark --kit sky130hd --corner tt --jobs 8 --repeats 2 --per-process`, at commit 7a5833c, on a machine with 8 cores (8 available to the process) and with 8 jobs.

The study (`brisk-victim characterise`) is compared with a brute-force sweep (`brisk-victim sweep`) of the same cells. The sweep runs every point of the kit's grid for each side state and input edge through the batched runner, and it refines that grid from its own simulated midpoints and cell centres by the rule of the Liberty writer, counting every run. Each command ran as a child process in its own emptied build folder, so each started from an empty cache, and sweep and study alternated over 2 repeats. CPU seconds are user and system time with child processes included.

The study's count is its timing runs, training and held-out with reruns included. Its CPU seconds also hold the pin-capacitance runs and the assembly of the Liberty tables, neither of which the sweep has.

## Results

Run counts are those of the first repeat, and CPU and wall seconds are medians over the repeats. The study must use at most 0.33 of the sweep's runs and at most 0.50 of its CPU seconds, both judged on the totals.

| cell | sweep runs | study runs | runs ratio | sweep CPU s | study CPU s | CPU ratio | sweep wall s | study wall s | wall ratio |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | 1176 | 96 | 0.08 | 391.6 | 59.0 | 0.15 | 84.3 | 15.0 | 0.18 |
| sky130_fd_sc_hd__a21oi_1 | 4006 | 440 | 0.11 | 495.6 | 75.6 | 0.15 | 120.4 | 25.6 | 0.21 |
| total | 5182 | 536 | 0.10 | 887.2 | 134.6 | 0.15 | 204.7 | 40.6 | 0.20 |

| figure | study / sweep | bound | verdict |
|---|---|---|---|
| runs | 0.10 | 0.33 | met |
| CPU seconds | 0.15 | 0.50 | met |

## Each repeat

| repeat | cell | sweep CPU s | study CPU s | sweep wall s | study wall s |
|---|---|---|---|---|---|
| 1 | sky130_fd_sc_hd__clkinv_8 | 407.3 | 60.7 | 85.6 | 14.9 |
| 1 | sky130_fd_sc_hd__a21oi_1 | 504.6 | 79.6 | 122.0 | 27.0 |
| 1 | total | 911.9 | 140.4 | 207.6 | 41.9 |
| 2 | sky130_fd_sc_hd__clkinv_8 | 375.8 | 57.3 | 83.0 | 15.1 |
| 2 | sky130_fd_sc_hd__a21oi_1 | 486.6 | 71.5 | 118.9 | 24.2 |
| 2 | total | 862.4 | 128.8 | 201.8 | 39.3 |

## Sweep with one process a point

The same sweep with every point in its own ngspice process and no cache, as a user's script runs it today, was run once and is given for information only.

| cell | runs | CPU s | wall s | study / per-process CPU |
|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | 1176 | 674.7 | 94.1 | 0.09 |
| sky130_fd_sc_hd__a21oi_1 | 4006 | 1426.0 | 193.0 | 0.05 |
| total | 5182 | 2100.7 | 287.1 | 0.06 |
