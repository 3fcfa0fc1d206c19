Made by `acsent spread --json build/release/json --slews 5 40 320 --plot build/reports/zeta_spread_tt.png` at commit 04bf2c9.

zeta is the slope of the per-cell JSON's line over one slew row of the refined table (conference paper, Section III, eq. (5)). The spread is the largest zeta of R, L and SL over the smallest. It is reported, not judged.

## 5 ps input slew

| cell | arc | when | table | zeta R (ps/fF) | zeta L (ps/fF) | zeta SL (ps/fF) | spread |
|---|---|---|---|---|---|---|---|
| AOI211xp5 | A1->Y | (A2 * !B * !C) | cell_fall | 9.013 | 7.212 | 6.214 | 1.450 |
| AOI211xp5 | A1->Y | (A2 * !B * !C) | cell_rise | 11.909 | 9.323 | 7.724 | 1.542 |
| AOI211xp5 | A2->Y | (A1 * !B * !C) | cell_fall | 9.015 | 7.214 | 6.214 | 1.451 |
| AOI211xp5 | A2->Y | (A1 * !B * !C) | cell_rise | 11.919 | 9.333 | 7.733 | 1.541 |
| AOI211xp5 | B->Y | (!A1 * !A2 * !C) | cell_fall | 5.106 | 4.256 | 3.785 | 1.349 |
| AOI211xp5 | B->Y | (!A1 * !A2 * !C) | cell_rise | 10.149 | 7.917 | 6.541 | 1.552 |
| AOI211xp5 | B->Y | (!A1 * A2 * !C) | cell_fall | 5.115 | 4.258 | 3.784 | 1.352 |
| AOI211xp5 | B->Y | (!A1 * A2 * !C) | cell_rise | 11.915 | 9.325 | 7.729 | 1.542 |
| AOI211xp5 | B->Y | (A1 * !A2 * !C) | cell_fall | 5.106 | 4.255 | 3.784 | 1.349 |
| AOI211xp5 | B->Y | (A1 * !A2 * !C) | cell_rise | 11.914 | 9.328 | 7.729 | 1.541 |
| AOI211xp5 | C->Y | (!A1 * !A2 * !B) | cell_fall | 5.111 | 4.261 | 3.788 | 1.349 |
| AOI211xp5 | C->Y | (!A1 * !A2 * !B) | cell_rise | 10.154 | 7.926 | 6.545 | 1.551 |
| AOI211xp5 | C->Y | (!A1 * A2 * !B) | cell_fall | 5.123 | 4.266 | 3.790 | 1.352 |
| AOI211xp5 | C->Y | (!A1 * A2 * !B) | cell_rise | 11.923 | 9.333 | 7.734 | 1.542 |
| AOI211xp5 | C->Y | (A1 * !A2 * !B) | cell_fall | 5.115 | 4.264 | 3.791 | 1.349 |
| AOI211xp5 | C->Y | (A1 * !A2 * !B) | cell_rise | 11.922 | 9.333 | 7.734 | 1.542 |
| BUFx8 | A->Y | - | cell_fall | 0.440 | 0.371 | 0.331 | 1.328 |
| BUFx8 | A->Y | - | cell_rise | 0.527 | 0.441 | 0.389 | 1.356 |
| INVx1 | A->Y | - | cell_fall | 3.401 | 2.835 | 2.521 | 1.349 |
| INVx1 | A->Y | - | cell_rise | 4.053 | 3.352 | 2.936 | 1.381 |
| MAJIxp5 | A->Y | (!B * C) | cell_fall | 6.096 | 4.879 | 4.205 | 1.450 |
| MAJIxp5 | A->Y | (!B * C) | cell_rise | 8.092 | 6.425 | 5.396 | 1.499 |
| MAJIxp5 | A->Y | (B * !C) | cell_fall | 6.118 | 4.888 | 4.208 | 1.454 |
| MAJIxp5 | A->Y | (B * !C) | cell_rise | 8.067 | 6.407 | 5.387 | 1.498 |
| MAJIxp5 | B->Y | (!A * C) | cell_fall | 6.030 | 4.825 | 4.155 | 1.451 |
| MAJIxp5 | B->Y | (!A * C) | cell_rise | 8.094 | 6.432 | 5.406 | 1.497 |
| MAJIxp5 | B->Y | (A * !C) | cell_fall | 6.105 | 4.886 | 4.213 | 1.449 |
| MAJIxp5 | B->Y | (A * !C) | cell_rise | 7.992 | 6.341 | 5.328 | 1.500 |
| MAJIxp5 | C->Y | (!A * B) | cell_fall | 6.017 | 4.814 | 4.147 | 1.451 |
| MAJIxp5 | C->Y | (!A * B) | cell_rise | 8.059 | 6.397 | 5.376 | 1.499 |
| MAJIxp5 | C->Y | (A * !B) | cell_fall | 6.091 | 4.872 | 4.198 | 1.451 |
| MAJIxp5 | C->Y | (A * !B) | cell_rise | 7.970 | 6.320 | 5.308 | 1.502 |
| NAND2xp5 | A->Y | (B) | cell_fall | 5.998 | 4.797 | 4.132 | 1.452 |
| NAND2xp5 | A->Y | (B) | cell_rise | 6.080 | 5.024 | 4.400 | 1.382 |
| NAND2xp5 | B->Y | (A) | cell_fall | 5.998 | 4.795 | 4.132 | 1.452 |
| NAND2xp5 | B->Y | (A) | cell_rise | 6.084 | 5.035 | 4.412 | 1.379 |
| OAI22xp5 | A1->Y | (!A2 * !B1 * B2) | cell_fall | 5.999 | 4.798 | 4.133 | 1.452 |
| OAI22xp5 | A1->Y | (!A2 * !B1 * B2) | cell_rise | 7.972 | 6.328 | 5.316 | 1.500 |
| OAI22xp5 | A1->Y | (!A2 * B1 * !B2) | cell_fall | 6.002 | 4.799 | 4.134 | 1.452 |
| OAI22xp5 | A1->Y | (!A2 * B1 * !B2) | cell_rise | 7.988 | 6.337 | 5.320 | 1.501 |
| OAI22xp5 | A1->Y | (!A2 * B1 * B2) | cell_fall | 4.583 | 3.707 | 3.218 | 1.424 |
| OAI22xp5 | A1->Y | (!A2 * B1 * B2) | cell_rise | 7.972 | 6.327 | 5.316 | 1.499 |
| OAI22xp5 | A2->Y | (!A1 * !B1 * B2) | cell_fall | 6.005 | 4.804 | 4.139 | 1.451 |
| OAI22xp5 | A2->Y | (!A1 * !B1 * B2) | cell_rise | 7.975 | 6.329 | 5.319 | 1.500 |
| OAI22xp5 | A2->Y | (!A1 * B1 * !B2) | cell_fall | 6.007 | 4.804 | 4.139 | 1.451 |
| OAI22xp5 | A2->Y | (!A1 * B1 * !B2) | cell_rise | 7.991 | 6.338 | 5.322 | 1.501 |
| OAI22xp5 | A2->Y | (!A1 * B1 * B2) | cell_fall | 4.587 | 3.711 | 3.222 | 1.424 |
| OAI22xp5 | A2->Y | (!A1 * B1 * B2) | cell_rise | 7.976 | 6.330 | 5.318 | 1.500 |
| OAI22xp5 | B1->Y | (!A1 * A2 * !B2) | cell_fall | 5.996 | 4.796 | 4.133 | 1.451 |
| OAI22xp5 | B1->Y | (!A1 * A2 * !B2) | cell_rise | 7.963 | 6.315 | 5.305 | 1.501 |
| OAI22xp5 | B1->Y | (A1 * !A2 * !B2) | cell_fall | 5.999 | 4.798 | 4.135 | 1.451 |
| OAI22xp5 | B1->Y | (A1 * !A2 * !B2) | cell_rise | 7.977 | 6.323 | 5.308 | 1.503 |
| OAI22xp5 | B1->Y | (A1 * A2 * !B2) | cell_fall | 4.621 | 3.697 | 3.188 | 1.450 |
| OAI22xp5 | B1->Y | (A1 * A2 * !B2) | cell_rise | 7.963 | 6.315 | 5.305 | 1.501 |
| OAI22xp5 | B2->Y | (!A1 * A2 * !B1) | cell_fall | 6.001 | 4.801 | 4.139 | 1.450 |
| OAI22xp5 | B2->Y | (!A1 * A2 * !B1) | cell_rise | 7.964 | 6.317 | 5.307 | 1.501 |
| OAI22xp5 | B2->Y | (A1 * !A2 * !B1) | cell_fall | 6.003 | 4.802 | 4.140 | 1.450 |
| OAI22xp5 | B2->Y | (A1 * !A2 * !B1) | cell_rise | 7.978 | 6.325 | 5.310 | 1.502 |
| OAI22xp5 | B2->Y | (A1 * A2 * !B1) | cell_fall | 4.624 | 3.700 | 3.193 | 1.448 |
| OAI22xp5 | B2->Y | (A1 * A2 * !B1) | cell_rise | 7.965 | 6.319 | 5.308 | 1.501 |
| XNOR2xp5 | A->Y | (!B) | cell_fall | 6.009 | 4.809 | 4.145 | 1.450 |
| XNOR2xp5 | A->Y | (!B) | cell_rise | 7.969 | 6.322 | 5.311 | 1.501 |
| XNOR2xp5 | A->Y | (B) | cell_fall | 6.043 | 4.844 | 4.175 | 1.448 |
| XNOR2xp5 | A->Y | (B) | cell_rise | 4.075 | 3.376 | 2.961 | 1.376 |
| XNOR2xp5 | B->Y | (!A) | cell_fall | 6.016 | 4.816 | 4.154 | 1.448 |
| XNOR2xp5 | B->Y | (!A) | cell_rise | 7.974 | 6.325 | 5.314 | 1.500 |
| XNOR2xp5 | B->Y | (A) | cell_fall | 5.968 | 4.779 | 4.120 | 1.448 |
| XNOR2xp5 | B->Y | (A) | cell_rise | 4.062 | 3.363 | 2.950 | 1.377 |

## 40 ps input slew

| cell | arc | when | table | zeta R (ps/fF) | zeta L (ps/fF) | zeta SL (ps/fF) | spread |
|---|---|---|---|---|---|---|---|
| AOI211xp5 | A1->Y | (A2 * !B * !C) | cell_fall | 9.045 | 7.247 | 6.227 | 1.453 |
| AOI211xp5 | A1->Y | (A2 * !B * !C) | cell_rise | 11.915 | 9.320 | 7.692 | 1.549 |
| AOI211xp5 | A2->Y | (A1 * !B * !C) | cell_fall | 9.030 | 7.241 | 6.229 | 1.450 |
| AOI211xp5 | A2->Y | (A1 * !B * !C) | cell_rise | 11.938 | 9.349 | 7.719 | 1.546 |
| AOI211xp5 | B->Y | (!A1 * !A2 * !C) | cell_fall | 5.134 | 4.313 | 3.852 | 1.333 |
| AOI211xp5 | B->Y | (!A1 * !A2 * !C) | cell_rise | 10.177 | 7.948 | 6.533 | 1.558 |
| AOI211xp5 | B->Y | (!A1 * A2 * !C) | cell_fall | 5.147 | 4.318 | 3.857 | 1.334 |
| AOI211xp5 | B->Y | (!A1 * A2 * !C) | cell_rise | 11.947 | 9.352 | 7.704 | 1.551 |
| AOI211xp5 | B->Y | (A1 * !A2 * !C) | cell_fall | 5.140 | 4.321 | 3.864 | 1.330 |
| AOI211xp5 | B->Y | (A1 * !A2 * !C) | cell_rise | 11.950 | 9.357 | 7.707 | 1.550 |
| AOI211xp5 | C->Y | (!A1 * !A2 * !B) | cell_fall | 5.129 | 4.308 | 3.837 | 1.337 |
| AOI211xp5 | C->Y | (!A1 * !A2 * !B) | cell_rise | 10.187 | 7.960 | 6.531 | 1.560 |
| AOI211xp5 | C->Y | (!A1 * A2 * !B) | cell_fall | 5.144 | 4.316 | 3.846 | 1.337 |
| AOI211xp5 | C->Y | (!A1 * A2 * !B) | cell_rise | 11.955 | 9.362 | 7.705 | 1.552 |
| AOI211xp5 | C->Y | (A1 * !A2 * !B) | cell_fall | 5.137 | 4.320 | 3.853 | 1.333 |
| AOI211xp5 | C->Y | (A1 * !A2 * !B) | cell_rise | 11.957 | 9.366 | 7.707 | 1.552 |
| BUFx8 | A->Y | - | cell_fall | 0.440 | 0.369 | 0.329 | 1.338 |
| BUFx8 | A->Y | - | cell_rise | 0.527 | 0.439 | 0.387 | 1.362 |
| INVx1 | A->Y | - | cell_fall | 3.426 | 2.877 | 2.564 | 1.336 |
| INVx1 | A->Y | - | cell_rise | 4.073 | 3.379 | 2.953 | 1.379 |
| MAJIxp5 | A->Y | (!B * C) | cell_fall | 6.139 | 4.943 | 4.275 | 1.436 |
| MAJIxp5 | A->Y | (!B * C) | cell_rise | 8.128 | 6.455 | 5.398 | 1.506 |
| MAJIxp5 | A->Y | (B * !C) | cell_fall | 6.175 | 4.957 | 4.279 | 1.443 |
| MAJIxp5 | A->Y | (B * !C) | cell_rise | 8.095 | 6.434 | 5.392 | 1.501 |
| MAJIxp5 | B->Y | (!A * C) | cell_fall | 6.076 | 4.886 | 4.209 | 1.443 |
| MAJIxp5 | B->Y | (!A * C) | cell_rise | 8.149 | 6.505 | 5.449 | 1.495 |
| MAJIxp5 | B->Y | (A * !C) | cell_fall | 6.163 | 4.974 | 4.291 | 1.436 |
| MAJIxp5 | B->Y | (A * !C) | cell_rise | 8.032 | 6.374 | 5.327 | 1.508 |
| MAJIxp5 | C->Y | (!A * B) | cell_fall | 6.052 | 4.862 | 4.175 | 1.450 |
| MAJIxp5 | C->Y | (!A * B) | cell_rise | 8.089 | 6.438 | 5.380 | 1.504 |
| MAJIxp5 | C->Y | (A * !B) | cell_fall | 6.123 | 4.926 | 4.237 | 1.445 |
| MAJIxp5 | C->Y | (A * !B) | cell_rise | 8.003 | 6.355 | 5.299 | 1.510 |
| NAND2xp5 | A->Y | (B) | cell_fall | 6.032 | 4.867 | 4.201 | 1.436 |
| NAND2xp5 | A->Y | (B) | cell_rise | 6.099 | 5.061 | 4.419 | 1.380 |
| NAND2xp5 | B->Y | (A) | cell_fall | 6.044 | 4.892 | 4.239 | 1.426 |
| NAND2xp5 | B->Y | (A) | cell_rise | 6.133 | 5.099 | 4.461 | 1.375 |
| OAI22xp5 | A1->Y | (!A2 * !B1 * B2) | cell_fall | 6.038 | 4.864 | 4.188 | 1.442 |
| OAI22xp5 | A1->Y | (!A2 * !B1 * B2) | cell_rise | 8.025 | 6.385 | 5.327 | 1.506 |
| OAI22xp5 | A1->Y | (!A2 * B1 * !B2) | cell_fall | 6.029 | 4.850 | 4.176 | 1.444 |
| OAI22xp5 | A1->Y | (!A2 * B1 * !B2) | cell_rise | 8.038 | 6.387 | 5.322 | 1.510 |
| OAI22xp5 | A1->Y | (!A2 * B1 * B2) | cell_fall | 4.639 | 3.806 | 3.325 | 1.395 |
| OAI22xp5 | A1->Y | (!A2 * B1 * B2) | cell_rise | 8.023 | 6.380 | 5.312 | 1.510 |
| OAI22xp5 | A2->Y | (!A1 * !B1 * B2) | cell_fall | 6.065 | 4.882 | 4.223 | 1.436 |
| OAI22xp5 | A2->Y | (!A1 * !B1 * B2) | cell_rise | 8.016 | 6.366 | 5.332 | 1.503 |
| OAI22xp5 | A2->Y | (!A1 * B1 * !B2) | cell_fall | 6.052 | 4.866 | 4.206 | 1.439 |
| OAI22xp5 | A2->Y | (!A1 * B1 * !B2) | cell_rise | 8.029 | 6.367 | 5.325 | 1.508 |
| OAI22xp5 | A2->Y | (!A1 * B1 * B2) | cell_fall | 4.663 | 3.820 | 3.358 | 1.389 |
| OAI22xp5 | A2->Y | (!A1 * B1 * B2) | cell_rise | 8.014 | 6.361 | 5.324 | 1.505 |
| OAI22xp5 | B1->Y | (!A1 * A2 * !B2) | cell_fall | 6.033 | 4.850 | 4.167 | 1.448 |
| OAI22xp5 | B1->Y | (!A1 * A2 * !B2) | cell_rise | 7.989 | 6.347 | 5.289 | 1.511 |
| OAI22xp5 | B1->Y | (A1 * !A2 * !B2) | cell_fall | 6.028 | 4.842 | 4.159 | 1.450 |
| OAI22xp5 | B1->Y | (A1 * !A2 * !B2) | cell_rise | 8.002 | 6.350 | 5.285 | 1.514 |
| OAI22xp5 | B1->Y | (A1 * A2 * !B2) | cell_fall | 4.664 | 3.778 | 3.272 | 1.426 |
| OAI22xp5 | B1->Y | (A1 * A2 * !B2) | cell_rise | 7.988 | 6.343 | 5.280 | 1.513 |
| OAI22xp5 | B2->Y | (!A1 * A2 * !B1) | cell_fall | 6.056 | 4.872 | 4.198 | 1.443 |
| OAI22xp5 | B2->Y | (!A1 * A2 * !B1) | cell_rise | 7.980 | 6.331 | 5.292 | 1.508 |
| OAI22xp5 | B2->Y | (A1 * !A2 * !B1) | cell_fall | 6.049 | 4.862 | 4.187 | 1.445 |
| OAI22xp5 | B2->Y | (A1 * !A2 * !B1) | cell_rise | 7.992 | 6.332 | 5.287 | 1.512 |
| OAI22xp5 | B2->Y | (A1 * A2 * !B1) | cell_fall | 4.686 | 3.798 | 3.302 | 1.419 |
| OAI22xp5 | B2->Y | (A1 * A2 * !B1) | cell_rise | 7.977 | 6.324 | 5.288 | 1.508 |
| XNOR2xp5 | A->Y | (!B) | cell_fall | 6.054 | 4.864 | 4.174 | 1.450 |
| XNOR2xp5 | A->Y | (!B) | cell_rise | 7.996 | 6.351 | 5.292 | 1.511 |
| XNOR2xp5 | A->Y | (B) | cell_fall | 6.038 | 4.841 | 4.164 | 1.450 |
| XNOR2xp5 | A->Y | (B) | cell_rise | 4.078 | 3.388 | 2.969 | 1.374 |
| XNOR2xp5 | B->Y | (!A) | cell_fall | 6.078 | 4.882 | 4.207 | 1.445 |
| XNOR2xp5 | B->Y | (!A) | cell_rise | 7.984 | 6.331 | 5.294 | 1.508 |
| XNOR2xp5 | B->Y | (A) | cell_fall | 5.974 | 4.792 | 4.125 | 1.448 |
| XNOR2xp5 | B->Y | (A) | cell_rise | 4.062 | 3.376 | 2.956 | 1.374 |

## 320 ps input slew

| cell | arc | when | table | zeta R (ps/fF) | zeta L (ps/fF) | zeta SL (ps/fF) | spread |
|---|---|---|---|---|---|---|---|
| AOI211xp5 | A1->Y | (A2 * !B * !C) | cell_fall | 10.612 | 8.805 | 7.662 | 1.385 |
| AOI211xp5 | A1->Y | (A2 * !B * !C) | cell_rise | 13.669 | 10.892 | 8.765 | 1.560 |
| AOI211xp5 | A2->Y | (A1 * !B * !C) | cell_fall | 11.068 | 9.477 | 8.291 | 1.335 |
| AOI211xp5 | A2->Y | (A1 * !B * !C) | cell_rise | 13.692 | 11.095 | 9.136 | 1.499 |
| AOI211xp5 | B->Y | (!A1 * !A2 * !C) | cell_fall | 7.583 | 6.904 | 6.184 | 1.226 |
| AOI211xp5 | B->Y | (!A1 * !A2 * !C) | cell_rise | 11.947 | 9.529 | 7.684 | 1.555 |
| AOI211xp5 | B->Y | (!A1 * A2 * !C) | cell_fall | 7.634 | 6.945 | 6.238 | 1.224 |
| AOI211xp5 | B->Y | (!A1 * A2 * !C) | cell_rise | 13.340 | 10.509 | 8.423 | 1.584 |
| AOI211xp5 | B->Y | (A1 * !A2 * !C) | cell_fall | 7.662 | 6.984 | 6.281 | 1.220 |
| AOI211xp5 | B->Y | (A1 * !A2 * !C) | cell_rise | 13.416 | 10.559 | 8.464 | 1.585 |
| AOI211xp5 | C->Y | (!A1 * !A2 * !B) | cell_fall | 7.472 | 6.737 | 5.904 | 1.266 |
| AOI211xp5 | C->Y | (!A1 * !A2 * !B) | cell_rise | 11.553 | 9.059 | 7.299 | 1.583 |
| AOI211xp5 | C->Y | (!A1 * A2 * !B) | cell_fall | 7.523 | 6.784 | 5.986 | 1.257 |
| AOI211xp5 | C->Y | (!A1 * A2 * !B) | cell_rise | 13.043 | 10.153 | 8.136 | 1.603 |
| AOI211xp5 | C->Y | (A1 * !A2 * !B) | cell_fall | 7.551 | 6.822 | 6.024 | 1.253 |
| AOI211xp5 | C->Y | (A1 * !A2 * !B) | cell_rise | 13.100 | 10.192 | 8.170 | 1.603 |
| BUFx8 | A->Y | - | cell_fall | 0.447 | 0.376 | 0.336 | 1.332 |
| BUFx8 | A->Y | - | cell_rise | 0.530 | 0.442 | 0.388 | 1.366 |
| INVx1 | A->Y | - | cell_fall | 4.878 | 4.294 | 3.834 | 1.272 |
| INVx1 | A->Y | - | cell_rise | 5.454 | 4.596 | 3.934 | 1.386 |
| MAJIxp5 | A->Y | (!B * C) | cell_fall | 8.553 | 7.497 | 6.566 | 1.303 |
| MAJIxp5 | A->Y | (!B * C) | cell_rise | 10.312 | 8.483 | 7.027 | 1.467 |
| MAJIxp5 | A->Y | (B * !C) | cell_fall | 8.653 | 7.523 | 6.569 | 1.317 |
| MAJIxp5 | A->Y | (B * !C) | cell_rise | 10.209 | 8.450 | 7.026 | 1.453 |
| MAJIxp5 | B->Y | (!A * C) | cell_fall | 8.369 | 7.242 | 6.140 | 1.363 |
| MAJIxp5 | B->Y | (!A * C) | cell_rise | 9.945 | 8.042 | 6.612 | 1.504 |
| MAJIxp5 | B->Y | (A * !C) | cell_fall | 7.994 | 6.801 | 5.879 | 1.360 |
| MAJIxp5 | B->Y | (A * !C) | cell_rise | 10.019 | 8.190 | 6.588 | 1.521 |
| MAJIxp5 | C->Y | (!A * B) | cell_fall | 7.786 | 6.487 | 5.525 | 1.409 |
| MAJIxp5 | C->Y | (!A * B) | cell_rise | 9.813 | 7.779 | 6.210 | 1.580 |
| MAJIxp5 | C->Y | (A * !B) | cell_fall | 7.882 | 6.572 | 5.560 | 1.418 |
| MAJIxp5 | C->Y | (A * !B) | cell_rise | 9.666 | 7.671 | 6.141 | 1.574 |
| NAND2xp5 | A->Y | (B) | cell_fall | 8.075 | 6.759 | 5.878 | 1.374 |
| NAND2xp5 | A->Y | (B) | cell_rise | 8.629 | 7.223 | 6.031 | 1.431 |
| NAND2xp5 | B->Y | (A) | cell_fall | 8.931 | 7.659 | 6.625 | 1.348 |
| NAND2xp5 | B->Y | (A) | cell_rise | 8.940 | 7.526 | 6.414 | 1.394 |
| OAI22xp5 | A1->Y | (!A2 * !B1 * B2) | cell_fall | 8.550 | 7.304 | 6.222 | 1.374 |
| OAI22xp5 | A1->Y | (!A2 * !B1 * B2) | cell_rise | 9.893 | 7.946 | 6.579 | 1.504 |
| OAI22xp5 | A1->Y | (!A2 * B1 * !B2) | cell_fall | 8.433 | 7.219 | 6.160 | 1.369 |
| OAI22xp5 | A1->Y | (!A2 * B1 * !B2) | cell_rise | 9.860 | 7.895 | 6.520 | 1.512 |
| OAI22xp5 | A1->Y | (!A2 * B1 * B2) | cell_fall | 7.451 | 6.488 | 5.593 | 1.332 |
| OAI22xp5 | A1->Y | (!A2 * B1 * B2) | cell_rise | 9.874 | 7.868 | 6.428 | 1.536 |
| OAI22xp5 | A2->Y | (!A1 * !B1 * B2) | cell_fall | 8.706 | 7.547 | 6.593 | 1.321 |
| OAI22xp5 | A2->Y | (!A1 * !B1 * B2) | cell_rise | 10.369 | 8.488 | 7.048 | 1.471 |
| OAI22xp5 | A2->Y | (!A1 * B1 * !B2) | cell_fall | 8.576 | 7.449 | 6.513 | 1.317 |
| OAI22xp5 | A2->Y | (!A1 * B1 * !B2) | cell_rise | 10.321 | 8.427 | 6.978 | 1.479 |
| OAI22xp5 | A2->Y | (!A1 * B1 * B2) | cell_fall | 7.599 | 6.722 | 5.945 | 1.278 |
| OAI22xp5 | A2->Y | (!A1 * B1 * B2) | cell_rise | 10.348 | 8.413 | 6.903 | 1.499 |
| OAI22xp5 | B1->Y | (!A1 * A2 * !B2) | cell_fall | 7.795 | 6.534 | 5.569 | 1.400 |
| OAI22xp5 | B1->Y | (!A1 * A2 * !B2) | cell_rise | 9.650 | 7.706 | 6.186 | 1.560 |
| OAI22xp5 | B1->Y | (A1 * !A2 * !B2) | cell_fall | 7.705 | 6.468 | 5.520 | 1.396 |
| OAI22xp5 | B1->Y | (A1 * !A2 * !B2) | cell_rise | 9.622 | 7.664 | 6.139 | 1.567 |
| OAI22xp5 | B1->Y | (A1 * A2 * !B2) | cell_fall | 6.968 | 6.014 | 5.167 | 1.349 |
| OAI22xp5 | B1->Y | (A1 * A2 * !B2) | cell_rise | 9.587 | 7.654 | 6.150 | 1.559 |
| OAI22xp5 | B2->Y | (!A1 * A2 * !B1) | cell_fall | 7.920 | 6.728 | 5.880 | 1.347 |
| OAI22xp5 | B2->Y | (!A1 * A2 * !B1) | cell_rise | 10.067 | 8.223 | 6.637 | 1.517 |
| OAI22xp5 | B2->Y | (A1 * !A2 * !B1) | cell_fall | 7.819 | 6.649 | 5.815 | 1.345 |
| OAI22xp5 | B2->Y | (A1 * !A2 * !B1) | cell_rise | 10.025 | 8.171 | 6.582 | 1.523 |
| OAI22xp5 | B2->Y | (A1 * A2 * !B1) | cell_fall | 7.097 | 6.211 | 5.476 | 1.296 |
| OAI22xp5 | B2->Y | (A1 * A2 * !B1) | cell_rise | 9.987 | 8.161 | 6.598 | 1.514 |
| XNOR2xp5 | A->Y | (!B) | cell_fall | 7.846 | 6.515 | 5.530 | 1.419 |
| XNOR2xp5 | A->Y | (!B) | cell_rise | 9.705 | 7.690 | 6.154 | 1.577 |
| XNOR2xp5 | A->Y | (B) | cell_fall | 6.095 | 4.880 | 4.193 | 1.454 |
| XNOR2xp5 | A->Y | (B) | cell_rise | 4.173 | 3.521 | 3.191 | 1.307 |
| XNOR2xp5 | B->Y | (!A) | cell_fall | 7.922 | 6.657 | 5.867 | 1.350 |
| XNOR2xp5 | B->Y | (!A) | cell_rise | 10.067 | 8.146 | 6.626 | 1.519 |
| XNOR2xp5 | B->Y | (A) | cell_fall | 6.056 | 4.857 | 4.185 | 1.447 |
| XNOR2xp5 | B->Y | (A) | cell_rise | 4.140 | 3.462 | 3.103 | 1.334 |

## Largest spreads

| cell | arc | when | table | spread |
|---|---|---|---|---|
| AOI211xp5 | C->Y | (A1 * !A2 * !B) | cell_rise | 1.603 |
| MAJIxp5 | C->Y | (!A * B) | cell_rise | 1.580 |
| XNOR2xp5 | A->Y | (!B) | cell_rise | 1.577 |

![zeta against input slew](zeta_spread_tt.png): the arc of largest spread and the arc of smallest spread, per flavour.
