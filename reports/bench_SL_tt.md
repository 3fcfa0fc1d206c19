Made by `acsent bench --workers 2 --flavour SL --cold INVx1_ASAP7_75t_SL NAND2xp5_ASAP7_75t_SL AOI211xp5_ASAP7_75t_SL OAI22xp5_ASAP7_75t_SL XNOR2xp5_ASAP7_75t_SL MAJIxp5_ASAP7_75t_SL FAx1_ASAP7_75t_SL BUFx8_ASAP7_75t_SL` at commit a7a191c.

| cell | arc-states | points | timepoints | timepoints a point | CPU (s) | wall (s) |
|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_SL | 1 | 114 | 34827 | 306 | 8.9 | 5.9 |
| NAND2xp5_ASAP7_75t_SL | 2 | 199 | 60016 | 302 | 17.5 | 10.1 |
| AOI211xp5_ASAP7_75t_SL | 8 | 813 | 241852 | 297 | 106.7 | 55.9 |
| OAI22xp5_ASAP7_75t_SL | 12 | 1263 | 380434 | 301 | 153.0 | 79.0 |
| XNOR2xp5_ASAP7_75t_SL | 4 | 336 | 114760 | 342 | 64.5 | 34.1 |
| MAJIxp5_ASAP7_75t_SL | 6 | 556 | 170132 | 306 | 98.3 | 50.6 |
| FAx1_ASAP7_75t_SL | 24 | 918 | 333804 | 364 | 582.2 | 300.1 |
| BUFx8_ASAP7_75t_SL | 1 | 67 | 52856 | 789 | 53.7 | 28.9 |
| all | 58 | 4266 | 1388681 | 326 | 1084.8 | 564.6 |

CPU in total: 18.1 CPU-minutes.
