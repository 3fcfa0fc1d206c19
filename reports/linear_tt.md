Made by `acsent linear --json build/release/json` at commit 70ac4de.

Each slew row of every delay table (cell_rise, cell_fall) of every arc and state is fitted with one line, delay = d0 + zeta * C (conference paper, Section III, eq. (5)). The table gives, per flavour and cell, the largest residual of any such line, in ps and as a share of the magnitude of the delay there, and the load where it falls (its place on the refined load axis). The written model is the refined NLDM table, not the line; the line's d0, zeta, standard error and residual of every row stand in the per-cell JSON.

## R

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

| cell | arc | when | table | slew (ps) | load (fF) | load place | delay (ps) | residual (ps) | residual (%) |
|---|---|---|---|---|---|---|---|---|---|
| AOI211xp5 | A2->Y | (A1 * !B * !C) | cell_fall | 320 | 5.76 | 5 of 7 | 109.728 | +14.322 | +13.05 |
| BUFx8 | A->Y | always | cell_fall | 320 | 5.76 | 1 of 7 | 68.280 | -3.064 | -4.49 |
| INVx1 | A->Y | always | cell_fall | 320 | 0.72 | 1 of 10 | 16.066 | -19.355 | -120.47 |
| MAJIxp5 | A->Y | (B * !C) | cell_fall | 320 | 0.36 | 1 of 10 | 20.884 | -13.647 | -65.35 |
| NAND2xp5 | B->Y | (A) | cell_fall | 320 | 0.36 | 1 of 10 | 13.461 | -15.353 | -114.06 |
| OAI22xp5 | A2->Y | (!A1 * !B1 * B2) | cell_fall | 320 | 0.36 | 1 of 11 | 17.638 | -14.547 | -82.48 |
| XNOR2xp5 | B->Y | (!A) | cell_rise | 320 | 0.36 | 1 of 8 | 44.050 | -10.907 | -24.76 |

## SL

| cell | arc | when | table | slew (ps) | load (fF) | load place | delay (ps) | residual (ps) | residual (%) |
|---|---|---|---|---|---|---|---|---|---|
| AOI211xp5 | A2->Y | (A1 * !B * !C) | cell_fall | 320 | 0.36 | 1 of 8 | 19.728 | -11.569 | -58.64 |
| BUFx8 | A->Y | always | cell_fall | 320 | 5.76 | 1 of 7 | 58.832 | -2.335 | -3.97 |
| INVx1 | A->Y | always | cell_fall | 320 | 0.72 | 1 of 10 | 6.028 | -14.668 | -243.34 |
| MAJIxp5 | A->Y | (!B * C) | cell_fall | 320 | 0.36 | 1 of 9 | 10.778 | -10.784 | -100.06 |
| NAND2xp5 | B->Y | (A) | cell_fall | 320 | 0.36 | 1 of 9 | 4.581 | -11.588 | -252.94 |
| OAI22xp5 | A2->Y | (!A1 * !B1 * B2) | cell_fall | 320 | 0.36 | 1 of 10 | 7.121 | -11.477 | -161.15 |
| XNOR2xp5 | B->Y | (!A) | cell_fall | 320 | 0.36 | 1 of 9 | -4.435 | -9.124 | -205.73 |
