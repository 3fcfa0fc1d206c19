Made by `acsent linear --json build/release/json` at commit 04bf2c9.

Each slew row of every delay table (cell_rise, cell_fall) of every arc and state is fitted with one line, delay = d0 + zeta * C (conference paper, Section III, eq. (5)). The table gives, per flavour and cell, the largest residual of any such line, in ps and as a share of the magnitude of the delay there, and the load where it falls (its place on the refined load axis). The written model is the refined NLDM table, not the line; the line's d0, zeta, standard error and residual of every row stand in the per-cell JSON.

## R

| cell | arc | when | table | slew (ps) | load (fF) | load place | delay (ps) | residual (ps) | residual (%) |
|---|---|---|---|---|---|---|---|---|---|
| AOI211xp5 | A2->Y | (A1 * !B * !C) | cell_rise | 320 | 0.36 | 1 of 9 | 47.797 | -20.987 | -43.91 |
| BUFx8 | A->Y | always | cell_fall | 320 | 5.76 | 1 of 7 | 90.412 | -3.782 | -4.18 |
| INVx1 | A->Y | always | cell_rise | 320 | 0.72 | 1 of 11 | 40.185 | -22.827 | -56.80 |
| MAJIxp5 | A->Y | (!B * C) | cell_rise | 320 | 0.36 | 1 of 9 | 43.314 | -20.152 | -46.53 |
| NAND2xp5 | B->Y | (A) | cell_rise | 320 | 0.36 | 1 of 11 | 41.483 | -21.568 | -51.99 |
| OAI22xp5 | A2->Y | (!A1 * !B1 * B2) | cell_rise | 320 | 0.36 | 1 of 10 | 41.517 | -21.594 | -52.01 |
| XNOR2xp5 | B->Y | (!A) | cell_rise | 320 | 0.36 | 1 of 8 | 49.416 | -17.643 | -35.70 |

## L

| cell | arc | when | table | slew (ps) | load (fF) | load place | delay (ps) | residual (ps) | residual (%) |
|---|---|---|---|---|---|---|---|---|---|
| AOI211xp5 | A2->Y | (A1 * !B * !C) | cell_fall | 320 | 5.76 | 5 of 7 | 109.822 | +14.345 | +13.06 |
| BUFx8 | A->Y | always | cell_fall | 320 | 5.76 | 1 of 7 | 68.333 | -3.046 | -4.46 |
| INVx1 | A->Y | always | cell_fall | 320 | 0.72 | 1 of 10 | 16.105 | -19.395 | -120.43 |
| MAJIxp5 | A->Y | (B * !C) | cell_fall | 320 | 0.36 | 1 of 10 | 20.910 | -13.692 | -65.48 |
| NAND2xp5 | B->Y | (A) | cell_fall | 320 | 0.36 | 1 of 10 | 13.496 | -15.385 | -114.00 |
| OAI22xp5 | A2->Y | (!A1 * !B1 * B2) | cell_fall | 320 | 0.36 | 1 of 11 | 17.671 | -14.587 | -82.55 |
| XNOR2xp5 | B->Y | (!A) | cell_rise | 320 | 0.36 | 1 of 9 | 44.068 | -10.998 | -24.96 |

## SL

| cell | arc | when | table | slew (ps) | load (fF) | load place | delay (ps) | residual (ps) | residual (%) |
|---|---|---|---|---|---|---|---|---|---|
| AOI211xp5 | A2->Y | (A1 * !B * !C) | cell_fall | 320 | 0.36 | 1 of 8 | 19.780 | -11.595 | -58.62 |
| BUFx8 | A->Y | always | cell_fall | 320 | 5.76 | 1 of 7 | 58.880 | -2.321 | -3.94 |
| INVx1 | A->Y | always | cell_fall | 320 | 0.72 | 1 of 10 | 6.071 | -14.705 | -242.21 |
| MAJIxp5 | A->Y | (!B * C) | cell_fall | 320 | 0.36 | 1 of 9 | 10.825 | -10.815 | -99.91 |
| NAND2xp5 | B->Y | (A) | cell_fall | 320 | 0.36 | 1 of 9 | 4.620 | -11.614 | -251.42 |
| OAI22xp5 | A2->Y | (!A1 * !B1 * B2) | cell_fall | 320 | 0.36 | 1 of 10 | 7.147 | -11.534 | -161.38 |
| XNOR2xp5 | B->Y | (!A) | cell_fall | 320 | 0.36 | 1 of 9 | -4.404 | -9.155 | -207.87 |
