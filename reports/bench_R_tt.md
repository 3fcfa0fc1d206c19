Made by `acsent bench --workers 2 --flavour R --cold INVx1_ASAP7_75t_R NAND2xp5_ASAP7_75t_R AOI211xp5_ASAP7_75t_R OAI22xp5_ASAP7_75t_R XNOR2xp5_ASAP7_75t_R MAJIxp5_ASAP7_75t_R FAx1_ASAP7_75t_R BUFx8_ASAP7_75t_R` at commit a7a191c.

| cell | arc-states | points | timepoints | timepoints a point | CPU (s) | wall (s) |
|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | 1 | 120 | 35346 | 295 | 8.5 | 5.7 |
| NAND2xp5_ASAP7_75t_R | 2 | 238 | 69643 | 293 | 20.0 | 11.8 |
| AOI211xp5_ASAP7_75t_R | 8 | 785 | 229145 | 292 | 104.4 | 55.1 |
| OAI22xp5_ASAP7_75t_R | 12 | 1338 | 395388 | 296 | 161.8 | 84.1 |
| XNOR2xp5_ASAP7_75t_R | 4 | 364 | 123089 | 338 | 70.9 | 37.2 |
| MAJIxp5_ASAP7_75t_R | 6 | 576 | 173524 | 301 | 99.1 | 51.5 |
| FAx1_ASAP7_75t_R | 24 | 918 | 333353 | 363 | 599.1 | 309.8 |
| BUFx8_ASAP7_75t_R | 1 | 67 | 53298 | 795 | 52.6 | 27.7 |
| all | 58 | 4406 | 1412786 | 321 | 1116.4 | 582.9 |

CPU in total: 18.6 CPU-minutes.
