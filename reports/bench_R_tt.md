Made by `acsent bench --workers 2 --flavour R --cold INVx1_ASAP7_75t_R NAND2xp5_ASAP7_75t_R AOI211xp5_ASAP7_75t_R OAI22xp5_ASAP7_75t_R XNOR2xp5_ASAP7_75t_R MAJIxp5_ASAP7_75t_R FAx1_ASAP7_75t_R BUFx8_ASAP7_75t_R` at commit 0d37752.

| cell | arc-states | points | timepoints | timepoints a point | CPU (s) | wall (s) |
|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | 1 | 127 | 38993 | 307 | 6.8 | 4.0 |
| NAND2xp5_ASAP7_75t_R | 2 | 237 | 71533 | 302 | 10.1 | 5.7 |
| AOI211xp5_ASAP7_75t_R | 8 | 788 | 239626 | 304 | 43.1 | 22.5 |
| OAI22xp5_ASAP7_75t_R | 12 | 1347 | 410536 | 305 | 64.0 | 33.1 |
| XNOR2xp5_ASAP7_75t_R | 4 | 364 | 126092 | 346 | 30.0 | 16.0 |
| MAJIxp5_ASAP7_75t_R | 6 | 574 | 182121 | 317 | 44.9 | 22.9 |
| FAx1_ASAP7_75t_R | 24 | 918 | 340898 | 371 | 226.1 | 113.8 |
| BUFx8_ASAP7_75t_R | 1 | 67 | 53538 | 799 | 24.4 | 12.8 |
| all | 58 | 4422 | 1463337 | 331 | 449.4 | 230.8 |

CPU in total: 7.5 CPU-minutes.
