Made by `python scripts/charge_probe.py` at commit 7239460.

Pin charge over the input ramp, divided by VDD, from the integrator in the deck: a grid run under the step control of characterisation against a run whose cap is 1/100 of the shorter output transition. One ngspice thread, header thresholds at their defaults.

| cell | pin | state | slew (ps) | load (fF) | step (ps) | fine step (ps) | rise (fF) | fine rise (fF) | fall (fF) | fine fall (fF) | largest difference (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| BUFx8_ASAP7_75t_R | A | none | 10 | 5.76 | 2.714 | 0.136 | 0.6405 | 0.6404 | 0.6334 | 0.6333 | 0.009 |
| FAx1_ASAP7_75t_R | A | B=1 CI=0 | 10 | 0.72 | 1.840 | 0.092 | 1.5978 | 1.5978 | 1.6701 | 1.6700 | 0.006 |
| OAI22xp5_ASAP7_75t_R | A1 | A2=0 B1=1 B2=1 | 10 | 0.36 | 1.120 | 0.056 | 0.4253 | 0.4252 | 0.4439 | 0.4439 | 0.023 |
| OAI22xp5_ASAP7_75t_R | A1 | A2=0 B1=1 B2=1 | 320 | 23.04 | 46.480 | 2.324 | 0.4515 | 0.4514 | 0.4678 | 0.4678 | 0.022 |
