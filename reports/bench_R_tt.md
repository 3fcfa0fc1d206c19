Made by `acsent bench --workers 2 --flavour R --cold INVx1_ASAP7_75t_R NAND2xp5_ASAP7_75t_R AOI211xp5_ASAP7_75t_R OAI22xp5_ASAP7_75t_R XNOR2xp5_ASAP7_75t_R MAJIxp5_ASAP7_75t_R FAx1_ASAP7_75t_R BUFx8_ASAP7_75t_R` at commit 7cbe9eb.

| cell | arc-states | points | timepoints | timepoints a point | CPU (s) | wall (s) |
|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | 1 | 151 | 44929 | 298 | 21.0 | 11.4 |
| NAND2xp5_ASAP7_75t_R | 2 | 300 | 88662 | 296 | 31.6 | 17.2 |
| AOI211xp5_ASAP7_75t_R | 8 | 955 | 281158 | 294 | 100.8 | 51.9 |
| OAI22xp5_ASAP7_75t_R | 12 | 1662 | 495756 | 298 | 176.3 | 90.7 |
| XNOR2xp5_ASAP7_75t_R | 4 | 434 | 148132 | 341 | 73.3 | 38.6 |
| MAJIxp5_ASAP7_75t_R | 6 | 700 | 212877 | 304 | 101.3 | 52.5 |
| FAx1_ASAP7_75t_R | 24 | 900 | 310982 | 346 | 435.4 | 219.8 |
| BUFx8_ASAP7_75t_R | 1 | 81 | 65529 | 809 | 51.0 | 26.2 |
| all | 58 | 5183 | 1648025 | 318 | 990.6 | 508.3 |

CPU in total: 16.5 CPU-minutes.
