Made by `acsent bench --workers 2 --flavour L --cold INVx1_ASAP7_75t_L NAND2xp5_ASAP7_75t_L AOI211xp5_ASAP7_75t_L OAI22xp5_ASAP7_75t_L XNOR2xp5_ASAP7_75t_L MAJIxp5_ASAP7_75t_L FAx1_ASAP7_75t_L BUFx8_ASAP7_75t_L` at commit a7a191c.

| cell | arc-states | points | timepoints | timepoints a point | CPU (s) | wall (s) |
|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_L | 1 | 121 | 36588 | 302 | 10.4 | 6.9 |
| NAND2xp5_ASAP7_75t_L | 2 | 220 | 65997 | 300 | 19.1 | 11.1 |
| AOI211xp5_ASAP7_75t_L | 8 | 815 | 243839 | 299 | 110.2 | 57.9 |
| OAI22xp5_ASAP7_75t_L | 12 | 1347 | 408447 | 303 | 165.0 | 86.0 |
| XNOR2xp5_ASAP7_75t_L | 4 | 350 | 121520 | 347 | 67.8 | 35.9 |
| MAJIxp5_ASAP7_75t_L | 6 | 586 | 180225 | 308 | 101.3 | 52.7 |
| FAx1_ASAP7_75t_L | 24 | 918 | 337866 | 368 | 591.6 | 305.3 |
| BUFx8_ASAP7_75t_L | 1 | 70 | 56815 | 812 | 56.5 | 30.4 |
| all | 58 | 4427 | 1451297 | 328 | 1122.0 | 586.4 |

CPU in total: 18.7 CPU-minutes.
