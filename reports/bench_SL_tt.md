Made by `acsent bench --workers 2 --flavour SL --cold INVx1_ASAP7_75t_SL NAND2xp5_ASAP7_75t_SL AOI211xp5_ASAP7_75t_SL OAI22xp5_ASAP7_75t_SL XNOR2xp5_ASAP7_75t_SL MAJIxp5_ASAP7_75t_SL FAx1_ASAP7_75t_SL BUFx8_ASAP7_75t_SL` at commit 7cbe9eb.

| cell | arc-states | points | timepoints | timepoints a point | CPU (s) | wall (s) |
|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_SL | 1 | 142 | 43709 | 308 | 28.6 | 16.0 |
| NAND2xp5_ASAP7_75t_SL | 2 | 248 | 75379 | 304 | 37.9 | 21.4 |
| AOI211xp5_ASAP7_75t_SL | 8 | 1006 | 301539 | 300 | 135.7 | 70.3 |
| OAI22xp5_ASAP7_75t_SL | 12 | 1629 | 494015 | 303 | 186.9 | 97.1 |
| XNOR2xp5_ASAP7_75t_SL | 4 | 408 | 140477 | 344 | 82.6 | 44.2 |
| MAJIxp5_ASAP7_75t_SL | 6 | 680 | 209777 | 308 | 125.5 | 65.5 |
| FAx1_ASAP7_75t_SL | 24 | 900 | 311665 | 346 | 523.9 | 264.6 |
| BUFx8_ASAP7_75t_SL | 1 | 83 | 66839 | 805 | 56.8 | 30.3 |
| all | 58 | 5096 | 1643400 | 322 | 1177.9 | 609.4 |

CPU in total: 19.6 CPU-minutes.
