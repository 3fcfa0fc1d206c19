Made by `acsent bench --workers 2 --flavour L --cold INVx1_ASAP7_75t_L NAND2xp5_ASAP7_75t_L AOI211xp5_ASAP7_75t_L OAI22xp5_ASAP7_75t_L XNOR2xp5_ASAP7_75t_L MAJIxp5_ASAP7_75t_L FAx1_ASAP7_75t_L BUFx8_ASAP7_75t_L` at commit 7cbe9eb.

| cell | arc-states | points | timepoints | timepoints a point | CPU (s) | wall (s) |
|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_L | 1 | 150 | 45714 | 305 | 25.4 | 13.9 |
| NAND2xp5_ASAP7_75t_L | 2 | 272 | 82266 | 302 | 44.0 | 24.7 |
| AOI211xp5_ASAP7_75t_L | 8 | 1007 | 304270 | 302 | 143.8 | 75.5 |
| OAI22xp5_ASAP7_75t_L | 12 | 1695 | 518016 | 306 | 205.8 | 106.8 |
| XNOR2xp5_ASAP7_75t_L | 4 | 420 | 147810 | 352 | 88.7 | 46.9 |
| MAJIxp5_ASAP7_75t_L | 6 | 722 | 224193 | 311 | 127.0 | 65.6 |
| FAx1_ASAP7_75t_L | 24 | 900 | 315182 | 350 | 518.1 | 261.8 |
| BUFx8_ASAP7_75t_L | 1 | 85 | 69992 | 823 | 62.4 | 33.1 |
| all | 58 | 5251 | 1707443 | 325 | 1215.2 | 628.3 |

CPU in total: 20.3 CPU-minutes.
