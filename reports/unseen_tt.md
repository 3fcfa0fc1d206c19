# Unseen points and the kit's tables at TT

Made by `python -m acsent.histograms --unseen build/unseen --reference build/signoff/acsent/models/reference.tt.csv --out build/reports` at commit 9edee00, from the rows that `acsent unseen` wrote under build/unseen and the reference table of `signoff run` (build/signoff/acsent/models/reference.tt.csv).

The unseen histograms give the written tables against direct ngspice runs at random points off the grid (`acsent unseen`, bound 5 % or 2 ps). The line histograms give, at the same runs, each state's line delay = d0 + zeta * C over its load range (per-cell JSON, load_range), with d0 and zeta linear in slew between the two slew rows, at the points inside both rows' ranges (same bound). The kit histograms give every delay and slew that `signoff`'s reference check compared with the kit's shipped tables of the same corner. These are plain-netlist figures: the ASAP7 netlists carry no parasitics beyond the PM_ networks, which are simulated.

## R

Unseen points: 1560 figures, made by `acsent unseen --flavour R --points 6 --seed 20261219 INVx1_ASAP7_75t_R NAND2xp5_ASAP7_75t_R AOI211xp5_ASAP7_75t_R OAI22xp5_ASAP7_75t_R XNOR2xp5_ASAP7_75t_R MAJIxp5_ASAP7_75t_R BUFx8_ASAP7_75t_R` at commit 9edee00.

| error | figures |
|---|---|
| 0 to 0.5 % | 1116 |
| 0.5 to 1 % | 308 |
| 1 to 2 % | 133 |
| 2 to 3 % | 3 |
| 3 to 4 % | 0 |
| 4 to 5 % | 0 |
| 5 to 10 % | 0 |
| 10 % and over | 0 |

Worst unseen point, as the largest share of its bound: AOI211xp5_ASAP7_75t_R C->Y (A1 * !A2 * !B) cell_fall at 105.071 ps, 1.0095 fF: 35.275 ps against 35.985 ps (-1.97 %, -0.709 ps).

The line at the same points: 345 figures inside both rows' ranges.

| error | figures |
|---|---|
| 0 to 0.5 % | 195 |
| 0.5 to 1 % | 63 |
| 1 to 2 % | 57 |
| 2 to 3 % | 20 |
| 3 to 4 % | 6 |
| 4 to 5 % | 4 |
| 5 to 10 % | 0 |
| 10 % and over | 0 |

Worst point of the line, as the largest share of its bound: BUFx8_ASAP7_75t_R A->Y always cell_fall at 154.932 ps, 6.6024 fF: 68.241 ps against 66.102 ps (+3.24 %, +2.139 ps).

Against the kit: 12220 figures, median |error| 2.43 %.

| error | figures |
|---|---|
| 0 to 0.5 % | 983 |
| 0.5 to 1 % | 1108 |
| 1 to 2 % | 2325 |
| 2 to 3 % | 2768 |
| 3 to 4 % | 1556 |
| 4 to 5 % | 1665 |
| 5 to 10 % | 1341 |
| 10 % and over | 474 |

Cells with the largest median |error| against the kit: NAND2xp5_ASAP7_75t_R (3.05 %), XNOR2xp5_ASAP7_75t_R (2.93 %), INVx1_ASAP7_75t_R (2.78 %).

![R histograms](unseen_R_tt.png)

## L

Unseen points: 1368 figures, made by `acsent unseen --flavour L --points 6 --seed 20261219 INVx1_ASAP7_75t_L NAND2xp5_ASAP7_75t_L AOI211xp5_ASAP7_75t_L OAI22xp5_ASAP7_75t_L XNOR2xp5_ASAP7_75t_L MAJIxp5_ASAP7_75t_L BUFx8_ASAP7_75t_L` at commit 9edee00.

| error | figures |
|---|---|
| 0 to 0.5 % | 1086 |
| 0.5 to 1 % | 214 |
| 1 to 2 % | 59 |
| 2 to 3 % | 9 |
| 3 to 4 % | 0 |
| 4 to 5 % | 0 |
| 5 to 10 % | 0 |
| 10 % and over | 0 |

Worst unseen point, as the largest share of its bound: MAJIxp5_ASAP7_75t_L C->Y (!A * B) cell_fall at 240.557 ps, 1.9064 fF: 33.147 ps against 33.968 ps (-2.42 %, -0.821 ps).

The line at the same points: 378 figures inside both rows' ranges.

| error | figures |
|---|---|
| 0 to 0.5 % | 179 |
| 0.5 to 1 % | 77 |
| 1 to 2 % | 65 |
| 2 to 3 % | 44 |
| 3 to 4 % | 6 |
| 4 to 5 % | 6 |
| 5 to 10 % | 1 |
| 10 % and over | 0 |

Worst point of the line, as the largest share of its bound: OAI22xp5_ASAP7_75t_L A2->Y (!A1 * !B1 * B2) cell_fall at 293.338 ps, 5.8266 fF: 84.216 ps against 80.769 ps (+4.27 %, +3.447 ps).

Against the kit: 13240 figures, median |error| 1.97 %.

| error | figures |
|---|---|
| 0 to 0.5 % | 1707 |
| 0.5 to 1 % | 1533 |
| 1 to 2 % | 3458 |
| 2 to 3 % | 2417 |
| 3 to 4 % | 1813 |
| 4 to 5 % | 867 |
| 5 to 10 % | 720 |
| 10 % and over | 725 |

Cells with the largest median |error| against the kit: NAND2xp5_ASAP7_75t_L (2.46 %), XNOR2xp5_ASAP7_75t_L (2.29 %), INVx1_ASAP7_75t_L (2.21 %).

![L histograms](unseen_L_tt.png)

## SL

Unseen points: 1464 figures, made by `acsent unseen --flavour SL --points 6 --seed 20261219 INVx1_ASAP7_75t_SL NAND2xp5_ASAP7_75t_SL AOI211xp5_ASAP7_75t_SL OAI22xp5_ASAP7_75t_SL XNOR2xp5_ASAP7_75t_SL MAJIxp5_ASAP7_75t_SL BUFx8_ASAP7_75t_SL` at commit 9edee00.

| error | figures |
|---|---|
| 0 to 0.5 % | 1059 |
| 0.5 to 1 % | 249 |
| 1 to 2 % | 147 |
| 2 to 3 % | 7 |
| 3 to 4 % | 1 |
| 4 to 5 % | 0 |
| 5 to 10 % | 1 |
| 10 % and over | 0 |

Worst unseen point, as the largest share of its bound: OAI22xp5_ASAP7_75t_SL A1->Y (!A2 * B1 * B2) cell_fall at 99.003 ps, 6.1723 fF: 39.983 ps against 40.548 ps (-1.39 %, -0.565 ps).

The line at the same points: 350 figures inside both rows' ranges.

| error | figures |
|---|---|
| 0 to 0.5 % | 147 |
| 0.5 to 1 % | 53 |
| 1 to 2 % | 84 |
| 2 to 3 % | 39 |
| 3 to 4 % | 14 |
| 4 to 5 % | 3 |
| 5 to 10 % | 9 |
| 10 % and over | 1 |

Worst point of the line, as the largest share of its bound: AOI211xp5_ASAP7_75t_SL A2->Y (A1 * !B * !C) cell_fall at 77.374 ps, 1.5424 fF: 27.760 ps against 26.466 ps (+4.89 %, +1.293 ps).

Against the kit: 12400 figures, median |error| 2.08 %.

| error | figures |
|---|---|
| 0 to 0.5 % | 1287 |
| 0.5 to 1 % | 1516 |
| 1 to 2 % | 3212 |
| 2 to 3 % | 2307 |
| 3 to 4 % | 1486 |
| 4 to 5 % | 758 |
| 5 to 10 % | 1104 |
| 10 % and over | 730 |

Cells with the largest median |error| against the kit: NAND2xp5_ASAP7_75t_SL (2.34 %), OAI22xp5_ASAP7_75t_SL (2.17 %), MAJIxp5_ASAP7_75t_SL (2.16 %).

![SL histograms](unseen_SL_tt.png)

Median |error| against the kit over all three flavours: 2.21 % of 37860 figures.
