Made by `acsent bench --workers 2 --flavour R --cold INVx1_ASAP7_75t_R NAND2xp5_ASAP7_75t_R AOI211xp5_ASAP7_75t_R OAI22xp5_ASAP7_75t_R XNOR2xp5_ASAP7_75t_R MAJIxp5_ASAP7_75t_R BUFx8_ASAP7_75t_R` at commit 86611e5.

| cell | arc-states | points | timepoints | timepoints a point | CPU (s) | wall (s) |
|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | 1 | 152 | 56177 | 370 | 44.8 | 28.2 |
| NAND2xp5_ASAP7_75t_R | 2 | 302 | 111429 | 369 | 66.9 | 36.7 |
| AOI211xp5_ASAP7_75t_R | 8 | 963 | 455496 | 473 | 209.2 | 108.9 |
| OAI22xp5_ASAP7_75t_R | 12 | 1674 | 687114 | 410 | 277.4 | 144.3 |
| XNOR2xp5_ASAP7_75t_R | 4 | 438 | 209202 | 478 | 135.1 | 70.9 |
| MAJIxp5_ASAP7_75t_R | 6 | 706 | 312061 | 442 | 207.5 | 110.2 |
| BUFx8_ASAP7_75t_R | 1 | 82 | 80709 | 984 | 101.9 | 60.7 |
| all | 34 | 4317 | 1912188 | 443 | 1042.8 | 559.9 |

CPU in total: 17.4 CPU-minutes.
