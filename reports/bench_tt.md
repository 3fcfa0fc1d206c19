After: made by `acsent bench --workers 2 --flavour R --cold INVx1_ASAP7_75t_R NAND2xp5_ASAP7_75t_R AOI211xp5_ASAP7_75t_R OAI22xp5_ASAP7_75t_R XNOR2xp5_ASAP7_75t_R MAJIxp5_ASAP7_75t_R FAx1_ASAP7_75t_R BUFx8_ASAP7_75t_R` at commit 70ac4de.
Before: made by `acsent bench --workers 2 --cold --flavour R CELL` at commit 559b716, one cell a process, under `/usr/bin/time`. This table is made by `python scripts/bench_report.py` from the two outputs.

Each ran from an empty cache pinned to two cores of an eight-core machine, before cell by cell and after for all cells in one process; they ran at different times, and this machine's CPU time varies by up to a quarter between runs, so timepoints compare better than CPU seconds. Before, the step cap was 1/40 of the output transition under ngspice's default truncation tolerances; after, truncation-error control (reltol=1e-4, trtol=0.2) under a cap of 1/5, one run for every output that a stimulus switches, and pin charge integrated in the grid run. Points count the runs of the grid, refinement and check points of every stimulus (and before, of every arc-state), and timepoints every transient timepoint of every run. A cell that was not characterised before has no before columns and stays out of the totals that compare the two. CPU before is user and system time of the whole process tree from `/usr/bin/time`, which also counts the main process (netlist reading, refinement and Liberty writing); CPU after is user and system time of the worker processes alone, so the CPU ratio leans a few seconds a cell in favour of after.

| cell | points before | points after | timepoints before | timepoints after | timepoints a point before | timepoints a point after | CPU before (s) | CPU after (s) | CPU after / before |
|---|---|---|---|---|---|---|---|---|---|
| FAx1_ASAP7_75t_R | - | 1464 | - | 520677 | - | 356 | - | 1063.7 | - |
| INVx1_ASAP7_75t_R | 160 | 151 | 218711 | 44929 | 1367 | 298 | 63.6 | 22.4 | 0.35 |
| NAND2xp5_ASAP7_75t_R | 298 | 300 | 292180 | 88662 | 980 | 296 | 90.5 | 38.7 | 0.43 |
| AOI211xp5_ASAP7_75t_R | 958 | 955 | 1284403 | 281158 | 1341 | 294 | 446.4 | 132.6 | 0.30 |
| OAI22xp5_ASAP7_75t_R | 1665 | 1662 | 1718905 | 495756 | 1032 | 298 | 569.2 | 234.9 | 0.41 |
| XNOR2xp5_ASAP7_75t_R | 434 | 434 | 532415 | 148132 | 1227 | 341 | 258.1 | 92.0 | 0.36 |
| MAJIxp5_ASAP7_75t_R | 698 | 700 | 720195 | 212877 | 1032 | 304 | 321.5 | 133.3 | 0.41 |
| BUFx8_ASAP7_75t_R | 81 | 81 | 144844 | 65529 | 1788 | 809 | 111.7 | 57.2 | 0.51 |
| all but FAx1_ASAP7_75t_R | 4294 | 4283 | 4911653 | 1337043 | 1144 | 312 | 1860.9 | 711.1 | 0.38 |

CPU in total: 31.0 CPU-minutes before, 11.9 after, for the cells of the R flavour run both times, and 29.6 after for all 8 cells. Three flavours at this rate take about 89 CPU-minutes, against the target of 60 for cold characterisation of all 24 pairs (doc/design_review.rst, DR14).
