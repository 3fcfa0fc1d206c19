Made by `python scripts/step_probe.py` at commit 559b716.

Each setting runs the same five points of one arc and state (the corners and the middle of the kit's grid), one ngspice thread, the header thresholds left at their defaults. The errors are the worst over the points against the reference setting, whose cap is a tenth of the built one. CPU is the process time of the setting's runs. Capacitance is the charge over the input ramp. Characterisation takes it only at the second slew (10 ps) and the first load, which is none of these points; at 5 ps and a large load the built cap leaves the ramp a few timepoints, and its charge is far from the reference.

| cell | setting | points | timepoints | CPU (s) | delay (%) | transition (%) | capacitance (%) |
|---|---|---|---|---|---|---|---|
| OAI22xp5_ASAP7_75t_R | as built | 5 | 4768 | 1.0 | 0.233 | 0.177 | 32.29 |
| OAI22xp5_ASAP7_75t_R | truncation error, trtol=1, cap 1/10 | 5 | 1513 | 0.3 | 0.358 | 1.033 | 9.14 |
| OAI22xp5_ASAP7_75t_R | truncation error, trtol=0.2, cap 1/5 | 5 | 1497 | 0.4 | 0.168 | 0.344 | 4.84 |
| OAI22xp5_ASAP7_75t_R | reference, a tenth of the built cap | 5 | 46684 | 9.6 | 0.000 | 0.000 | 0.00 |
| BUFx8_ASAP7_75t_R | as built | 5 | 9557 | 4.0 | 0.187 | 0.109 | 10.04 |
| BUFx8_ASAP7_75t_R | truncation error, trtol=1, cap 1/10 | 5 | 3854 | 1.9 | 0.364 | 0.754 | 5.09 |
| BUFx8_ASAP7_75t_R | truncation error, trtol=0.2, cap 1/5 | 5 | 4133 | 2.3 | 0.175 | 0.347 | 10.30 |
| BUFx8_ASAP7_75t_R | reference, a tenth of the built cap | 5 | 93679 | 43.4 | 0.000 | 0.000 | 0.00 |
| XNOR2xp5_ASAP7_75t_SL | as built | 5 | 10194 | 2.9 | 0.262 | 0.120 | 11.51 |
| XNOR2xp5_ASAP7_75t_SL | truncation error, trtol=1, cap 1/10 | 5 | 3492 | 1.7 | 0.307 | 0.616 | 6.62 |
| XNOR2xp5_ASAP7_75t_SL | truncation error, trtol=0.2, cap 1/5 | 5 | 3553 | 1.9 | 0.152 | 0.364 | 5.45 |
| XNOR2xp5_ASAP7_75t_SL | reference, a tenth of the built cap | 5 | 100076 | 28.7 | 0.000 | 0.000 | 0.00 |
| FAx1_ASAP7_75t_R | as built | 5 | 4511 | 5.4 | 0.026 | 0.083 | 4.65 |
| FAx1_ASAP7_75t_R | truncation error, trtol=1, cap 1/10 | 5 | 1498 | 2.3 | 0.221 | 0.713 | 5.59 |
| FAx1_ASAP7_75t_R | truncation error, trtol=0.2, cap 1/5 | 5 | 1604 | 2.6 | 0.137 | 0.351 | 4.18 |
| FAx1_ASAP7_75t_R | reference, a tenth of the built cap | 5 | 44069 | 47.2 | 0.000 | 0.000 | 0.00 |
