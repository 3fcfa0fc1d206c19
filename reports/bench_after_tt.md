Made by `acsent bench --workers 2 --flavour R --cold INVx1_ASAP7_75t_R NAND2xp5_ASAP7_75t_R AOI211xp5_ASAP7_75t_R OAI22xp5_ASAP7_75t_R XNOR2xp5_ASAP7_75t_R MAJIxp5_ASAP7_75t_R FAx1_ASAP7_75t_R BUFx8_ASAP7_75t_R` at commit 70ac4de.

| cell | arc-states | points | timepoints | timepoints a point | CPU (s) | wall (s) |
|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | 1 | 151 | 44929 | 298 | 22.4 | 12.3 |
| NAND2xp5_ASAP7_75t_R | 2 | 300 | 88662 | 296 | 38.7 | 20.7 |
| AOI211xp5_ASAP7_75t_R | 8 | 955 | 281158 | 294 | 132.6 | 68.5 |
| OAI22xp5_ASAP7_75t_R | 12 | 1662 | 495756 | 298 | 234.9 | 120.5 |
| XNOR2xp5_ASAP7_75t_R | 4 | 434 | 148132 | 341 | 92.0 | 49.1 |
| MAJIxp5_ASAP7_75t_R | 6 | 700 | 212877 | 304 | 133.3 | 70.0 |
| FAx1_ASAP7_75t_R | 24 | 1464 | 520677 | 356 | 1063.7 | 540.2 |
| BUFx8_ASAP7_75t_R | 1 | 81 | 65529 | 809 | 57.2 | 30.9 |
| all | 58 | 5747 | 1857720 | 323 | 1774.8 | 912.1 |

CPU in total: 29.6 CPU-minutes.
