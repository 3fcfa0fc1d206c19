# Bench, first cells at TT

Made by `acsent bench --workers 2 --flavour R --cold INVx1_ASAP7_75t_R NAND2xp5_ASAP7_75t_R OAI22xp5_ASAP7_75t_R BUFx8_ASAP7_75t_R` at commit 63e75e7.

Each cell is characterised on its own from an empty cache, with two worker processes on an eight-core machine, so that no point is read from the cache. Points count the grid, refinement and check points of every arc-state. Timepoints are the transient timepoints of every run of every point, passes that were repeated included. The whole locked cell list is not characterised yet, so its 30-minute budget on two cores is not judged here.

| cell | arc-states | points | timepoints | wall (s) |
|---|---|---|---|---|
| INVx1_ASAP7_75t_R | 1 | 357 | 509104 | 9.3 |
| NAND2xp5_ASAP7_75t_R | 2 | 642 | 613467 | 16.9 |
| OAI22xp5_ASAP7_75t_R | 12 | 3468 | 3463180 | 156.8 |
| BUFx8_ASAP7_75t_R | 1 | 169 | 1029286 | 113.5 |
| all | 16 | 4636 | 5615037 | 296.6 |
