Made by `acsent linear --json build/release/json` at commit 9edee00.

Each slew row of every delay table (cell_rise, cell_fall) of every arc and state has one line, delay = d0 + zeta * C (conference paper, Section III, eq. (5)), over its load range: the widest range ending at the row's largest load over which the line, refitted over the range's grid loads as the range grows down one grid load at a time, holds within 5 % or 2 ps at every grid and check point inside it. Check points are direct runs between grid loads that the line never saw. A row whose range holds fewer than 3 grid loads is listed and stands in signoff/pending. The range's share of the load axis is taken in fF. The line's d0, zeta, standard errors, range and worst error of every row stand in the per-cell JSON (load_range), with the line fitted over the whole row beside it (whole_row_line). The written model is the refined table, not the line.

## R

483 of 846 rows (57.1 %) reach down to the smallest load; 0 rows are listed.

| cell | written | rows | reach the smallest load | median range (share of the load axis) | worst error inside a range | listed |
|---|---|---|---|---|---|---|
| AOI211xp5 | yes | 126 | 65 | 100.0 % | B->Y (!A1 * !A2 * !C) cell_fall at 160 ps, 2.88 fF: +3.102 ps (+4.94 %) | 0 |
| BUFx8 | yes | 14 | 14 | 100.0 % | A->Y always cell_fall at 5 ps, 5.76 fF: +1.929 ps (+7.44 %) | 0 |
| FAx1 | no | 294 | 193 | 100.0 % | CI->CON (!A * B) cell_fall at 320 ps, 5.76 fF: +6.122 ps (+5.00 %) | 0 |
| INVx1 | yes | 18 | 7 | 95.2 % | A->Y always cell_fall at 80 ps, 2.88 fF: +1.962 ps (+5.75 %) | 0 |
| MAJIxp5 | yes | 96 | 48 | 99.2 % | A->Y (!B * C) cell_fall at 160 ps, 2.88 fF: +3.107 ps (+4.93 %) | 0 |
| NAND2xp5 | yes | 34 | 15 | 96.0 % | A->Y (B) cell_fall at 80 ps, 1.08 fF: +1.998 ps (+7.94 %) | 0 |
| OAI22xp5 | yes | 204 | 95 | 95.2 % | A2->Y (!A1 * !B1 * B2) cell_fall at 240 ps, 4.32 fF: +4.427 ps (+5.00 %) | 0 |
| XNOR2xp5 | yes | 60 | 46 | 100.0 % | A->Y (!B) cell_rise at 80 ps, 0.72 fF: +1.870 ps (+6.54 %) | 0 |

Median over the cells' median ranges: 99.6 % of the load axis.

Listed rows: none.

The line fitted over the whole row, for comparison: its largest residual per cell.

| cell | arc | when | table | slew (ps) | load (fF) | load place | delay (ps) | residual (ps) | residual (%) |
|---|---|---|---|---|---|---|---|---|---|
| AOI211xp5 | A2->Y | (A1 * !B * !C) | cell_rise | 320 | 0.36 | 1 of 9 | 47.780 | -20.990 | -43.93 |
| BUFx8 | A->Y | always | cell_fall | 320 | 5.76 | 1 of 7 | 90.339 | -3.816 | -4.22 |
| FAx1 | CON->SN | (A * B * !CI) | cell_rise | 320 | 0.72 | 1 of 7 | 54.847 | -21.519 | -39.24 |
| INVx1 | A->Y | always | cell_rise | 320 | 0.72 | 1 of 10 | 40.179 | -25.479 | -63.41 |
| MAJIxp5 | A->Y | (!B * C) | cell_rise | 320 | 0.36 | 1 of 9 | 43.310 | -20.146 | -46.52 |
| NAND2xp5 | B->Y | (A) | cell_rise | 320 | 0.36 | 1 of 11 | 41.467 | -21.561 | -51.99 |
| OAI22xp5 | A2->Y | (!A1 * !B1 * B2) | cell_rise | 320 | 0.36 | 1 of 10 | 41.492 | -21.599 | -52.06 |
| XNOR2xp5 | B->Y | (!A) | cell_rise | 320 | 0.36 | 1 of 8 | 49.400 | -17.649 | -35.73 |

## L

465 of 862 rows (53.9 %) reach down to the smallest load; 0 rows are listed.

| cell | written | rows | reach the smallest load | median range (share of the load axis) | worst error inside a range | listed |
|---|---|---|---|---|---|---|
| AOI211xp5 | yes | 136 | 66 | 98.4 % | C->Y (!A1 * A2 * !B) cell_rise at 320 ps, 2.88 fF: +3.359 ps (+4.99 %) | 0 |
| BUFx8 | yes | 14 | 14 | 100.0 % | A->Y always cell_fall at 160 ps, 5.76 fF: +2.320 ps (+4.57 %) | 0 |
| FAx1 | no | 294 | 181 | 100.0 % | B->CON (!A * CI) cell_rise at 80 ps, 0.72 fF: +1.962 ps (+6.09 %) | 0 |
| INVx1 | yes | 18 | 6 | 92.1 % | A->Y always cell_rise at 240 ps, 8.64 fF: +4.271 ps (+4.99 %) | 0 |
| MAJIxp5 | yes | 96 | 47 | 98.4 % | A->Y (!B * C) cell_fall at 40 ps, 0.36 fF: +1.990 ps (+15.65 %) | 0 |
| NAND2xp5 | yes | 34 | 14 | 93.7 % | B->Y (A) cell_fall at 320 ps, 5.76 fF: +3.984 ps (+4.96 %) | 0 |
| OAI22xp5 | yes | 210 | 91 | 95.2 % | A2->Y (!A1 * B1 * !B2) cell_rise at 80 ps, 1.44 fF: +1.995 ps (+6.53 %) | 0 |
| XNOR2xp5 | yes | 60 | 46 | 100.0 % | B->Y (!A) cell_fall at 320 ps, 4.32 fF: +2.586 ps (+4.72 %) | 0 |

Median over the cells' median ranges: 98.4 % of the load axis.

Listed rows: none.

The line fitted over the whole row, for comparison: its largest residual per cell.

| cell | arc | when | table | slew (ps) | load (fF) | load place | delay (ps) | residual (ps) | residual (%) |
|---|---|---|---|---|---|---|---|---|---|
| AOI211xp5 | A2->Y | (A1 * !B * !C) | cell_fall | 320 | 5.76 | 5 of 7 | 109.728 | +14.322 | +13.05 |
| BUFx8 | A->Y | always | cell_fall | 320 | 5.76 | 1 of 7 | 68.280 | -3.064 | -4.49 |
| FAx1 | CON->SN | (!A * !B * CI) | cell_fall | 320 | 11.52 | 5 of 7 | 127.091 | +17.074 | +13.43 |
| INVx1 | A->Y | always | cell_fall | 320 | 0.72 | 1 of 10 | 16.066 | -19.355 | -120.47 |
| MAJIxp5 | A->Y | (B * !C) | cell_fall | 320 | 0.36 | 1 of 10 | 20.884 | -13.647 | -65.35 |
| NAND2xp5 | B->Y | (A) | cell_fall | 320 | 0.36 | 1 of 10 | 13.461 | -15.353 | -114.06 |
| OAI22xp5 | A2->Y | (!A1 * !B1 * B2) | cell_fall | 320 | 0.36 | 1 of 11 | 17.638 | -14.547 | -82.48 |
| XNOR2xp5 | B->Y | (!A) | cell_rise | 320 | 0.36 | 1 of 8 | 44.050 | -10.907 | -24.76 |

## SL

489 of 842 rows (58.1 %) reach down to the smallest load; 0 rows are listed.

| cell | written | rows | reach the smallest load | median range (share of the load axis) | worst error inside a range | listed |
|---|---|---|---|---|---|---|
| AOI211xp5 | yes | 134 | 69 | 100.0 % | B->Y (A1 * !A2 * !C) cell_rise at 320 ps, 2.88 fF: +3.456 ps (+4.98 %) | 0 |
| BUFx8 | yes | 14 | 14 | 100.0 % | A->Y always cell_fall at 320 ps, 5.76 fF: +2.335 ps (+3.97 %) | 0 |
| FAx1 | no | 294 | 193 | 100.0 % | CI->CON (!A * B) cell_rise at 320 ps, 5.76 fF: +4.723 ps (+4.89 %) | 0 |
| INVx1 | yes | 18 | 6 | 90.5 % | A->Y always cell_rise at 240 ps, 8.64 fF: +3.504 ps (+4.95 %) | 0 |
| MAJIxp5 | yes | 92 | 50 | 100.0 % | A->Y (B * !C) cell_fall at 40 ps, 0.36 fF: +1.981 ps (+21.11 %) | 0 |
| NAND2xp5 | yes | 32 | 15 | 93.7 % | B->Y (A) cell_fall at 320 ps, 5.76 fF: +2.963 ps (+4.96 %) | 0 |
| OAI22xp5 | yes | 198 | 95 | 98.4 % | A2->Y (!A1 * !B1 * B2) cell_fall at 320 ps, 5.76 fF: +3.080 ps (+4.97 %) | 0 |
| XNOR2xp5 | yes | 60 | 47 | 100.0 % | A->Y (!B) cell_fall at 80 ps, 0.72 fF: +1.956 ps (+18.29 %) | 0 |

Median over the cells' median ranges: 100.0 % of the load axis.

Listed rows: none.

The line fitted over the whole row, for comparison: its largest residual per cell.

| cell | arc | when | table | slew (ps) | load (fF) | load place | delay (ps) | residual (ps) | residual (%) |
|---|---|---|---|---|---|---|---|---|---|
| AOI211xp5 | A2->Y | (A1 * !B * !C) | cell_fall | 320 | 0.36 | 1 of 8 | 19.728 | -11.569 | -58.64 |
| BUFx8 | A->Y | always | cell_fall | 320 | 5.76 | 1 of 7 | 58.832 | -2.335 | -3.97 |
| FAx1 | CON->SN | (!A * !B * CI) | cell_fall | 320 | 11.52 | 5 of 7 | 102.309 | +13.322 | +13.02 |
| INVx1 | A->Y | always | cell_fall | 320 | 0.72 | 1 of 10 | 6.028 | -14.668 | -243.34 |
| MAJIxp5 | A->Y | (!B * C) | cell_fall | 320 | 0.36 | 1 of 9 | 10.778 | -10.784 | -100.06 |
| NAND2xp5 | B->Y | (A) | cell_fall | 320 | 0.36 | 1 of 9 | 4.581 | -11.588 | -252.94 |
| OAI22xp5 | A2->Y | (!A1 * !B1 * B2) | cell_fall | 320 | 0.36 | 1 of 10 | 7.121 | -11.477 | -161.15 |
| XNOR2xp5 | B->Y | (!A) | cell_fall | 320 | 0.36 | 1 of 9 | -4.435 | -9.124 | -205.73 |
