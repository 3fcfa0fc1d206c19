Made by `acsent bench --workers 2 --flavour SL --cold INVx1_ASAP7_75t_SL NAND2xp5_ASAP7_75t_SL AOI211xp5_ASAP7_75t_SL OAI22xp5_ASAP7_75t_SL XNOR2xp5_ASAP7_75t_SL MAJIxp5_ASAP7_75t_SL FAx1_ASAP7_75t_SL BUFx8_ASAP7_75t_SL` at commit 0d37752.

| cell | arc-states | points | timepoints | timepoints a point | CPU (s) | wall (s) |
|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_SL | 1 | 113 | 34545 | 306 | 6.6 | 4.0 |
| NAND2xp5_ASAP7_75t_SL | 2 | 199 | 60050 | 302 | 9.2 | 5.2 |
| AOI211xp5_ASAP7_75t_SL | 8 | 813 | 241858 | 297 | 41.8 | 22.4 |
| OAI22xp5_ASAP7_75t_SL | 12 | 1263 | 380450 | 301 | 56.8 | 29.3 |
| XNOR2xp5_ASAP7_75t_SL | 4 | 336 | 114767 | 342 | 26.1 | 13.6 |
| MAJIxp5_ASAP7_75t_SL | 6 | 556 | 170167 | 306 | 40.4 | 20.7 |
| FAx1_ASAP7_75t_SL | 24 | 918 | 333804 | 364 | 214.7 | 108.0 |
| BUFx8_ASAP7_75t_SL | 1 | 67 | 52854 | 789 | 23.1 | 12.1 |
| all | 58 | 4265 | 1388495 | 326 | 418.7 | 215.4 |

CPU in total: 7.0 CPU-minutes.
