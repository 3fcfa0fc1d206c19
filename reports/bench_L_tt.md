Made by `acsent bench --workers 2 --flavour L --cold INVx1_ASAP7_75t_L NAND2xp5_ASAP7_75t_L AOI211xp5_ASAP7_75t_L OAI22xp5_ASAP7_75t_L XNOR2xp5_ASAP7_75t_L MAJIxp5_ASAP7_75t_L FAx1_ASAP7_75t_L BUFx8_ASAP7_75t_L` at commit 0d37752.

| cell | arc-states | points | timepoints | timepoints a point | CPU (s) | wall (s) |
|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_L | 1 | 121 | 37385 | 309 | 6.4 | 3.9 |
| NAND2xp5_ASAP7_75t_L | 2 | 220 | 66887 | 304 | 10.0 | 5.7 |
| AOI211xp5_ASAP7_75t_L | 8 | 818 | 245811 | 301 | 44.0 | 23.4 |
| OAI22xp5_ASAP7_75t_L | 12 | 1347 | 410087 | 304 | 62.3 | 32.0 |
| XNOR2xp5_ASAP7_75t_L | 4 | 350 | 121677 | 348 | 28.1 | 14.7 |
| MAJIxp5_ASAP7_75t_L | 6 | 588 | 181610 | 309 | 45.4 | 23.2 |
| FAx1_ASAP7_75t_L | 24 | 918 | 337941 | 368 | 215.0 | 108.3 |
| BUFx8_ASAP7_75t_L | 1 | 70 | 56829 | 812 | 26.2 | 13.8 |
| all | 58 | 4432 | 1458227 | 329 | 437.3 | 225.0 |

CPU in total: 7.3 CPU-minutes.
