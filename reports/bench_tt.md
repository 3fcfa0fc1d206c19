After: made by `acsent bench --workers 2 --flavour R --cold INVx1_ASAP7_75t_R NAND2xp5_ASAP7_75t_R AOI211xp5_ASAP7_75t_R OAI22xp5_ASAP7_75t_R XNOR2xp5_ASAP7_75t_R MAJIxp5_ASAP7_75t_R BUFx8_ASAP7_75t_R` at commit 86611e5.
Before: made by `acsent bench --workers 2 --cold --flavour R CELL` at commit 559b716, one cell a process, under `/usr/bin/time`. This table is made by `python scripts/bench_report.py` from the two outputs.

Both ran at once from an empty cache, each pinned to two cores of an eight-core machine with the other four idle. Before, the step cap was 1/40 of the output transition under ngspice's default truncation tolerances; after, truncation-error control (reltol=1e-4, trtol=0.2) under a cap of 1/5, and pin capacitance from runs of its own. Points count the grid, refinement and check points of every arc-state (and after, the capacitance runs), and timepoints every transient timepoint of every run. CPU before is user and system time of the whole process tree from `/usr/bin/time`, which also counts the main process (netlist reading, refinement and Liberty writing); CPU after is user and system time of the worker processes alone, so the CPU ratio leans a few seconds a cell in favour of after.

| cell | points before | points after | timepoints before | timepoints after | timepoints a point before | timepoints a point after | CPU before (s) | CPU after (s) | CPU after / before |
|---|---|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | 160 | 152 | 218711 | 56177 | 1367 | 370 | 63.6 | 44.8 | 0.70 |
| NAND2xp5_ASAP7_75t_R | 298 | 302 | 292180 | 111429 | 980 | 369 | 90.5 | 66.9 | 0.74 |
| AOI211xp5_ASAP7_75t_R | 958 | 963 | 1284403 | 455496 | 1341 | 473 | 446.4 | 209.2 | 0.47 |
| OAI22xp5_ASAP7_75t_R | 1665 | 1674 | 1718905 | 687114 | 1032 | 410 | 569.2 | 277.4 | 0.49 |
| XNOR2xp5_ASAP7_75t_R | 434 | 438 | 532415 | 209202 | 1227 | 478 | 258.1 | 135.1 | 0.52 |
| MAJIxp5_ASAP7_75t_R | 698 | 706 | 720195 | 312061 | 1032 | 442 | 321.5 | 207.5 | 0.65 |
| BUFx8_ASAP7_75t_R | 81 | 82 | 144844 | 80709 | 1788 | 984 | 111.7 | 101.9 | 0.91 |
| all | 4294 | 4317 | 4911653 | 1912188 | 1144 | 443 | 1860.9 | 1042.8 | 0.56 |

CPU in total: 31.0 CPU-minutes before, 17.4 after, for the R flavour. The target of 60 CPU-minutes for cold characterisation of all 24 pairs, FAx1 included, is not met (doc/design_review.rst, DR14).
