Made by `acsent spread --json build/release/json --slews 5 40 320 --plot build/reports/zeta_spread_tt.png` at commit 70ac4de.

zeta is the slope of the per-cell JSON's line over one slew row of the refined table (conference paper, Section III, eq. (5)). The spread is the largest zeta of R, L and SL over the smallest. It is reported, not judged.

## 5 ps input slew

| cell | arc | when | table | zeta R (ps/fF) | zeta L (ps/fF) | zeta SL (ps/fF) | spread |
|---|---|---|---|---|---|---|---|
| AOI211xp5 | A1->Y | (A2 * !B * !C) | cell_fall | 9.031 | 7.226 | 6.226 | 1.451 |
| AOI211xp5 | A1->Y | (A2 * !B * !C) | cell_rise | 11.930 | 9.339 | 7.734 | 1.543 |
| AOI211xp5 | A2->Y | (A1 * !B * !C) | cell_fall | 9.034 | 7.228 | 6.227 | 1.451 |
| AOI211xp5 | A2->Y | (A1 * !B * !C) | cell_rise | 11.938 | 9.350 | 7.746 | 1.541 |
| AOI211xp5 | B->Y | (!A1 * !A2 * !C) | cell_fall | 5.122 | 4.271 | 3.795 | 1.350 |
| AOI211xp5 | B->Y | (!A1 * !A2 * !C) | cell_rise | 10.166 | 7.934 | 6.553 | 1.551 |
| AOI211xp5 | B->Y | (!A1 * A2 * !C) | cell_fall | 5.128 | 4.269 | 3.793 | 1.352 |
| AOI211xp5 | B->Y | (!A1 * A2 * !C) | cell_rise | 11.939 | 9.350 | 7.748 | 1.541 |
| AOI211xp5 | B->Y | (A1 * !A2 * !C) | cell_fall | 5.122 | 4.271 | 3.795 | 1.350 |
| AOI211xp5 | B->Y | (A1 * !A2 * !C) | cell_rise | 11.940 | 9.349 | 7.745 | 1.542 |
| AOI211xp5 | C->Y | (!A1 * !A2 * !B) | cell_fall | 5.129 | 4.276 | 3.800 | 1.350 |
| AOI211xp5 | C->Y | (!A1 * !A2 * !B) | cell_rise | 10.169 | 7.941 | 6.558 | 1.551 |
| AOI211xp5 | C->Y | (!A1 * A2 * !B) | cell_fall | 5.138 | 4.278 | 3.799 | 1.353 |
| AOI211xp5 | C->Y | (!A1 * A2 * !B) | cell_rise | 11.944 | 9.352 | 7.749 | 1.541 |
| AOI211xp5 | C->Y | (A1 * !A2 * !B) | cell_fall | 5.132 | 4.280 | 3.802 | 1.350 |
| AOI211xp5 | C->Y | (A1 * !A2 * !B) | cell_rise | 11.943 | 9.353 | 7.749 | 1.541 |
| BUFx8 | A->Y | - | cell_fall | 0.441 | 0.371 | 0.331 | 1.334 |
| BUFx8 | A->Y | - | cell_rise | 0.528 | 0.441 | 0.388 | 1.359 |
| INVx1 | A->Y | - | cell_fall | 3.413 | 2.845 | 2.528 | 1.350 |
| INVx1 | A->Y | - | cell_rise | 4.061 | 3.358 | 2.943 | 1.380 |
| MAJIxp5 | A->Y | (!B * C) | cell_fall | 6.114 | 4.896 | 4.217 | 1.450 |
| MAJIxp5 | A->Y | (!B * C) | cell_rise | 8.099 | 6.430 | 5.401 | 1.500 |
| MAJIxp5 | A->Y | (B * !C) | cell_fall | 6.133 | 4.900 | 4.216 | 1.455 |
| MAJIxp5 | A->Y | (B * !C) | cell_rise | 8.079 | 6.418 | 5.395 | 1.498 |
| MAJIxp5 | B->Y | (!A * C) | cell_fall | 6.044 | 4.837 | 4.165 | 1.451 |
| MAJIxp5 | B->Y | (!A * C) | cell_rise | 8.103 | 6.440 | 5.414 | 1.497 |
| MAJIxp5 | B->Y | (A * !C) | cell_fall | 6.115 | 4.896 | 4.219 | 1.450 |
| MAJIxp5 | B->Y | (A * !C) | cell_rise | 8.003 | 6.354 | 5.339 | 1.499 |
| MAJIxp5 | C->Y | (!A * B) | cell_fall | 6.035 | 4.825 | 4.154 | 1.453 |
| MAJIxp5 | C->Y | (!A * B) | cell_rise | 8.074 | 6.412 | 5.390 | 1.498 |
| MAJIxp5 | C->Y | (A * !B) | cell_fall | 6.106 | 4.887 | 4.210 | 1.450 |
| MAJIxp5 | C->Y | (A * !B) | cell_rise | 7.988 | 6.336 | 5.320 | 1.502 |
| NAND2xp5 | A->Y | (B) | cell_fall | 6.016 | 4.809 | 4.143 | 1.452 |
| NAND2xp5 | A->Y | (B) | cell_rise | 6.088 | 5.035 | 4.412 | 1.380 |
| NAND2xp5 | B->Y | (A) | cell_fall | 6.021 | 4.813 | 4.145 | 1.452 |
| NAND2xp5 | B->Y | (A) | cell_rise | 6.099 | 5.046 | 4.423 | 1.379 |
| OAI22xp5 | A1->Y | (!A2 * !B1 * B2) | cell_fall | 6.019 | 4.813 | 4.144 | 1.452 |
| OAI22xp5 | A1->Y | (!A2 * !B1 * B2) | cell_rise | 7.990 | 6.340 | 5.325 | 1.500 |
| OAI22xp5 | A1->Y | (!A2 * B1 * !B2) | cell_fall | 6.021 | 4.814 | 4.145 | 1.452 |
| OAI22xp5 | A1->Y | (!A2 * B1 * !B2) | cell_rise | 7.996 | 6.343 | 5.325 | 1.502 |
| OAI22xp5 | A1->Y | (!A2 * B1 * B2) | cell_fall | 4.602 | 3.722 | 3.230 | 1.425 |
| OAI22xp5 | A1->Y | (!A2 * B1 * B2) | cell_rise | 7.990 | 6.340 | 5.326 | 1.500 |
| OAI22xp5 | A2->Y | (!A1 * !B1 * B2) | cell_fall | 6.025 | 4.818 | 4.150 | 1.452 |
| OAI22xp5 | A2->Y | (!A1 * !B1 * B2) | cell_rise | 7.994 | 6.342 | 5.328 | 1.500 |
| OAI22xp5 | A2->Y | (!A1 * B1 * !B2) | cell_fall | 6.024 | 4.819 | 4.150 | 1.452 |
| OAI22xp5 | A2->Y | (!A1 * B1 * !B2) | cell_rise | 8.000 | 6.344 | 5.327 | 1.502 |
| OAI22xp5 | A2->Y | (!A1 * B1 * B2) | cell_fall | 4.606 | 3.723 | 3.233 | 1.425 |
| OAI22xp5 | A2->Y | (!A1 * B1 * B2) | cell_rise | 7.995 | 6.340 | 5.330 | 1.500 |
| OAI22xp5 | B1->Y | (!A1 * A2 * !B2) | cell_fall | 6.015 | 4.810 | 4.143 | 1.452 |
| OAI22xp5 | B1->Y | (!A1 * A2 * !B2) | cell_rise | 7.977 | 6.330 | 5.314 | 1.501 |
| OAI22xp5 | B1->Y | (A1 * !A2 * !B2) | cell_fall | 6.018 | 4.812 | 4.144 | 1.452 |
| OAI22xp5 | B1->Y | (A1 * !A2 * !B2) | cell_rise | 7.987 | 6.331 | 5.314 | 1.503 |
| OAI22xp5 | B1->Y | (A1 * A2 * !B2) | cell_fall | 4.637 | 3.708 | 3.196 | 1.451 |
| OAI22xp5 | B1->Y | (A1 * A2 * !B2) | cell_rise | 7.978 | 6.330 | 5.315 | 1.501 |
| OAI22xp5 | B2->Y | (!A1 * A2 * !B1) | cell_fall | 6.020 | 4.815 | 4.149 | 1.451 |
| OAI22xp5 | B2->Y | (!A1 * A2 * !B1) | cell_rise | 7.979 | 6.331 | 5.316 | 1.501 |
| OAI22xp5 | B2->Y | (A1 * !A2 * !B1) | cell_fall | 6.020 | 4.817 | 4.150 | 1.451 |
| OAI22xp5 | B2->Y | (A1 * !A2 * !B1) | cell_rise | 7.989 | 6.332 | 5.317 | 1.503 |
| OAI22xp5 | B2->Y | (A1 * A2 * !B1) | cell_fall | 4.640 | 3.711 | 3.199 | 1.450 |
| OAI22xp5 | B2->Y | (A1 * A2 * !B1) | cell_rise | 7.979 | 6.332 | 5.319 | 1.500 |
| XNOR2xp5 | A->Y | (!B) | cell_fall | 6.027 | 4.822 | 4.152 | 1.452 |
| XNOR2xp5 | A->Y | (!B) | cell_rise | 7.982 | 6.335 | 5.318 | 1.501 |
| XNOR2xp5 | A->Y | (B) | cell_fall | 6.052 | 4.843 | 4.170 | 1.451 |
| XNOR2xp5 | A->Y | (B) | cell_rise | 4.087 | 3.380 | 2.960 | 1.381 |
| XNOR2xp5 | B->Y | (!A) | cell_fall | 6.036 | 4.829 | 4.160 | 1.451 |
| XNOR2xp5 | B->Y | (!A) | cell_rise | 7.985 | 6.339 | 5.325 | 1.500 |
| XNOR2xp5 | B->Y | (A) | cell_fall | 5.973 | 4.778 | 4.118 | 1.450 |
| XNOR2xp5 | B->Y | (A) | cell_rise | 4.070 | 3.367 | 2.947 | 1.381 |

## 40 ps input slew

| cell | arc | when | table | zeta R (ps/fF) | zeta L (ps/fF) | zeta SL (ps/fF) | spread |
|---|---|---|---|---|---|---|---|
| AOI211xp5 | A1->Y | (A2 * !B * !C) | cell_fall | 9.078 | 7.272 | 6.244 | 1.454 |
| AOI211xp5 | A1->Y | (A2 * !B * !C) | cell_rise | 11.951 | 9.350 | 7.714 | 1.549 |
| AOI211xp5 | A2->Y | (A1 * !B * !C) | cell_fall | 9.074 | 7.276 | 6.255 | 1.451 |
| AOI211xp5 | A2->Y | (A1 * !B * !C) | cell_rise | 11.975 | 9.376 | 7.740 | 1.547 |
| AOI211xp5 | B->Y | (!A1 * !A2 * !C) | cell_fall | 5.158 | 4.328 | 3.862 | 1.336 |
| AOI211xp5 | B->Y | (!A1 * !A2 * !C) | cell_rise | 10.195 | 7.963 | 6.545 | 1.558 |
| AOI211xp5 | B->Y | (!A1 * A2 * !C) | cell_fall | 5.169 | 4.330 | 3.865 | 1.337 |
| AOI211xp5 | B->Y | (!A1 * A2 * !C) | cell_rise | 11.964 | 9.369 | 7.716 | 1.551 |
| AOI211xp5 | B->Y | (A1 * !A2 * !C) | cell_fall | 5.165 | 4.337 | 3.874 | 1.333 |
| AOI211xp5 | B->Y | (A1 * !A2 * !C) | cell_rise | 11.971 | 9.374 | 7.720 | 1.551 |
| AOI211xp5 | C->Y | (!A1 * !A2 * !B) | cell_fall | 5.154 | 4.323 | 3.849 | 1.339 |
| AOI211xp5 | C->Y | (!A1 * !A2 * !B) | cell_rise | 10.201 | 7.968 | 6.537 | 1.560 |
| AOI211xp5 | C->Y | (!A1 * A2 * !B) | cell_fall | 5.166 | 4.329 | 3.854 | 1.340 |
| AOI211xp5 | C->Y | (!A1 * A2 * !B) | cell_rise | 11.971 | 9.375 | 7.713 | 1.552 |
| AOI211xp5 | C->Y | (A1 * !A2 * !B) | cell_fall | 5.161 | 4.336 | 3.863 | 1.336 |
| AOI211xp5 | C->Y | (A1 * !A2 * !B) | cell_rise | 11.973 | 9.378 | 7.717 | 1.552 |
| BUFx8 | A->Y | - | cell_fall | 0.442 | 0.371 | 0.331 | 1.336 |
| BUFx8 | A->Y | - | cell_rise | 0.528 | 0.441 | 0.388 | 1.360 |
| INVx1 | A->Y | - | cell_fall | 3.441 | 2.891 | 2.573 | 1.338 |
| INVx1 | A->Y | - | cell_rise | 4.081 | 3.388 | 2.961 | 1.378 |
| MAJIxp5 | A->Y | (!B * C) | cell_fall | 6.160 | 4.960 | 4.289 | 1.436 |
| MAJIxp5 | A->Y | (!B * C) | cell_rise | 8.147 | 6.469 | 5.409 | 1.506 |
| MAJIxp5 | A->Y | (B * !C) | cell_fall | 6.191 | 4.971 | 4.290 | 1.443 |
| MAJIxp5 | A->Y | (B * !C) | cell_rise | 8.118 | 6.456 | 5.409 | 1.501 |
| MAJIxp5 | B->Y | (!A * C) | cell_fall | 6.097 | 4.904 | 4.225 | 1.443 |
| MAJIxp5 | B->Y | (!A * C) | cell_rise | 8.159 | 6.510 | 5.454 | 1.496 |
| MAJIxp5 | B->Y | (A * !C) | cell_fall | 6.171 | 4.980 | 4.298 | 1.436 |
| MAJIxp5 | B->Y | (A * !C) | cell_rise | 8.055 | 6.395 | 5.344 | 1.507 |
| MAJIxp5 | C->Y | (!A * B) | cell_fall | 6.066 | 4.873 | 4.188 | 1.448 |
| MAJIxp5 | C->Y | (!A * B) | cell_rise | 8.106 | 6.452 | 5.388 | 1.505 |
| MAJIxp5 | C->Y | (A * !B) | cell_fall | 6.134 | 4.935 | 4.248 | 1.444 |
| MAJIxp5 | C->Y | (A * !B) | cell_rise | 8.014 | 6.363 | 5.305 | 1.511 |
| NAND2xp5 | A->Y | (B) | cell_fall | 6.065 | 4.881 | 4.209 | 1.441 |
| NAND2xp5 | A->Y | (B) | cell_rise | 6.123 | 5.078 | 4.435 | 1.381 |
| NAND2xp5 | B->Y | (A) | cell_fall | 6.085 | 4.911 | 4.252 | 1.431 |
| NAND2xp5 | B->Y | (A) | cell_rise | 6.163 | 5.121 | 4.474 | 1.378 |
| OAI22xp5 | A1->Y | (!A2 * !B1 * B2) | cell_fall | 6.058 | 4.882 | 4.202 | 1.442 |
| OAI22xp5 | A1->Y | (!A2 * !B1 * B2) | cell_rise | 8.039 | 6.392 | 5.334 | 1.507 |
| OAI22xp5 | A1->Y | (!A2 * B1 * !B2) | cell_fall | 6.050 | 4.868 | 4.190 | 1.444 |
| OAI22xp5 | A1->Y | (!A2 * B1 * !B2) | cell_rise | 8.046 | 6.390 | 5.324 | 1.511 |
| OAI22xp5 | A1->Y | (!A2 * B1 * B2) | cell_fall | 4.661 | 3.824 | 3.334 | 1.398 |
| OAI22xp5 | A1->Y | (!A2 * B1 * B2) | cell_rise | 8.037 | 6.388 | 5.321 | 1.511 |
| OAI22xp5 | A2->Y | (!A1 * !B1 * B2) | cell_fall | 6.086 | 4.899 | 4.236 | 1.437 |
| OAI22xp5 | A2->Y | (!A1 * !B1 * B2) | cell_rise | 8.040 | 6.387 | 5.348 | 1.503 |
| OAI22xp5 | A2->Y | (!A1 * B1 * !B2) | cell_fall | 6.072 | 4.882 | 4.219 | 1.439 |
| OAI22xp5 | A2->Y | (!A1 * B1 * !B2) | cell_rise | 8.046 | 6.381 | 5.336 | 1.508 |
| OAI22xp5 | A2->Y | (!A1 * B1 * B2) | cell_fall | 4.684 | 3.836 | 3.366 | 1.392 |
| OAI22xp5 | A2->Y | (!A1 * B1 * B2) | cell_rise | 8.041 | 6.383 | 5.335 | 1.507 |
| OAI22xp5 | B1->Y | (!A1 * A2 * !B2) | cell_fall | 6.046 | 4.863 | 4.175 | 1.448 |
| OAI22xp5 | B1->Y | (!A1 * A2 * !B2) | cell_rise | 8.003 | 6.357 | 5.296 | 1.511 |
| OAI22xp5 | B1->Y | (A1 * !A2 * !B2) | cell_fall | 6.041 | 4.853 | 4.167 | 1.450 |
| OAI22xp5 | B1->Y | (A1 * !A2 * !B2) | cell_rise | 8.010 | 6.353 | 5.287 | 1.515 |
| OAI22xp5 | B1->Y | (A1 * A2 * !B2) | cell_fall | 4.682 | 3.792 | 3.277 | 1.429 |
| OAI22xp5 | B1->Y | (A1 * A2 * !B2) | cell_rise | 7.999 | 6.350 | 5.290 | 1.512 |
| OAI22xp5 | B2->Y | (!A1 * A2 * !B1) | cell_fall | 6.071 | 4.883 | 4.206 | 1.443 |
| OAI22xp5 | B2->Y | (!A1 * A2 * !B1) | cell_rise | 8.004 | 6.352 | 5.310 | 1.507 |
| OAI22xp5 | B2->Y | (A1 * !A2 * !B1) | cell_fall | 6.062 | 4.872 | 4.196 | 1.445 |
| OAI22xp5 | B2->Y | (A1 * !A2 * !B1) | cell_rise | 8.011 | 6.348 | 5.299 | 1.512 |
| OAI22xp5 | B2->Y | (A1 * A2 * !B1) | cell_fall | 4.703 | 3.811 | 3.308 | 1.422 |
| OAI22xp5 | B2->Y | (A1 * A2 * !B1) | cell_rise | 8.001 | 6.347 | 5.298 | 1.510 |
| XNOR2xp5 | A->Y | (!B) | cell_fall | 6.068 | 4.875 | 4.184 | 1.450 |
| XNOR2xp5 | A->Y | (!B) | cell_rise | 8.006 | 6.359 | 5.300 | 1.511 |
| XNOR2xp5 | A->Y | (B) | cell_fall | 6.061 | 4.848 | 4.168 | 1.454 |
| XNOR2xp5 | A->Y | (B) | cell_rise | 4.098 | 3.397 | 2.971 | 1.379 |
| XNOR2xp5 | B->Y | (!A) | cell_fall | 6.093 | 4.898 | 4.213 | 1.446 |
| XNOR2xp5 | B->Y | (!A) | cell_rise | 8.007 | 6.356 | 5.311 | 1.508 |
| XNOR2xp5 | B->Y | (A) | cell_fall | 5.996 | 4.799 | 4.127 | 1.453 |
| XNOR2xp5 | B->Y | (A) | cell_rise | 4.086 | 3.387 | 2.960 | 1.380 |

## 320 ps input slew

| cell | arc | when | table | zeta R (ps/fF) | zeta L (ps/fF) | zeta SL (ps/fF) | spread |
|---|---|---|---|---|---|---|---|
| AOI211xp5 | A1->Y | (A2 * !B * !C) | cell_fall | 10.631 | 8.814 | 7.665 | 1.387 |
| AOI211xp5 | A1->Y | (A2 * !B * !C) | cell_rise | 13.683 | 10.905 | 8.773 | 1.560 |
| AOI211xp5 | A2->Y | (A1 * !B * !C) | cell_fall | 11.072 | 9.478 | 8.293 | 1.335 |
| AOI211xp5 | A2->Y | (A1 * !B * !C) | cell_rise | 13.704 | 11.109 | 9.142 | 1.499 |
| AOI211xp5 | B->Y | (!A1 * !A2 * !C) | cell_fall | 7.580 | 6.903 | 6.183 | 1.226 |
| AOI211xp5 | B->Y | (!A1 * !A2 * !C) | cell_rise | 11.958 | 9.539 | 7.689 | 1.555 |
| AOI211xp5 | B->Y | (!A1 * A2 * !C) | cell_fall | 7.628 | 6.939 | 6.235 | 1.223 |
| AOI211xp5 | B->Y | (!A1 * A2 * !C) | cell_rise | 13.354 | 10.521 | 8.432 | 1.584 |
| AOI211xp5 | B->Y | (A1 * !A2 * !C) | cell_fall | 7.659 | 6.982 | 6.279 | 1.220 |
| AOI211xp5 | B->Y | (A1 * !A2 * !C) | cell_rise | 13.428 | 10.571 | 8.470 | 1.585 |
| AOI211xp5 | C->Y | (!A1 * !A2 * !B) | cell_fall | 7.468 | 6.735 | 5.903 | 1.265 |
| AOI211xp5 | C->Y | (!A1 * !A2 * !B) | cell_rise | 11.563 | 9.067 | 7.305 | 1.583 |
| AOI211xp5 | C->Y | (!A1 * A2 * !B) | cell_fall | 7.517 | 6.778 | 5.984 | 1.256 |
| AOI211xp5 | C->Y | (!A1 * A2 * !B) | cell_rise | 13.053 | 10.164 | 8.141 | 1.603 |
| AOI211xp5 | C->Y | (A1 * !A2 * !B) | cell_fall | 7.548 | 6.820 | 6.024 | 1.253 |
| AOI211xp5 | C->Y | (A1 * !A2 * !B) | cell_rise | 13.112 | 10.200 | 8.176 | 1.604 |
| BUFx8 | A->Y | - | cell_fall | 0.447 | 0.376 | 0.336 | 1.333 |
| BUFx8 | A->Y | - | cell_rise | 0.529 | 0.442 | 0.388 | 1.365 |
| INVx1 | A->Y | - | cell_fall | 4.793 | 4.293 | 3.835 | 1.250 |
| INVx1 | A->Y | - | cell_rise | 5.368 | 4.600 | 3.936 | 1.364 |
| MAJIxp5 | A->Y | (!B * C) | cell_fall | 8.550 | 7.495 | 6.566 | 1.302 |
| MAJIxp5 | A->Y | (!B * C) | cell_rise | 10.315 | 8.487 | 7.031 | 1.467 |
| MAJIxp5 | A->Y | (B * !C) | cell_fall | 8.646 | 7.517 | 6.565 | 1.317 |
| MAJIxp5 | A->Y | (B * !C) | cell_rise | 10.216 | 8.459 | 7.032 | 1.453 |
| MAJIxp5 | B->Y | (!A * C) | cell_fall | 8.370 | 7.243 | 6.183 | 1.354 |
| MAJIxp5 | B->Y | (!A * C) | cell_rise | 9.952 | 8.045 | 6.647 | 1.497 |
| MAJIxp5 | B->Y | (A * !C) | cell_fall | 8.006 | 6.805 | 5.918 | 1.353 |
| MAJIxp5 | B->Y | (A * !C) | cell_rise | 10.027 | 8.198 | 6.627 | 1.513 |
| MAJIxp5 | C->Y | (!A * B) | cell_fall | 7.797 | 6.493 | 5.551 | 1.405 |
| MAJIxp5 | C->Y | (!A * B) | cell_rise | 9.823 | 7.786 | 6.236 | 1.575 |
| MAJIxp5 | C->Y | (A * !B) | cell_fall | 7.896 | 6.581 | 5.588 | 1.413 |
| MAJIxp5 | C->Y | (A * !B) | cell_rise | 9.676 | 7.678 | 6.167 | 1.569 |
| NAND2xp5 | A->Y | (B) | cell_fall | 8.084 | 6.763 | 5.877 | 1.376 |
| NAND2xp5 | A->Y | (B) | cell_rise | 8.636 | 7.228 | 6.035 | 1.431 |
| NAND2xp5 | B->Y | (A) | cell_fall | 8.929 | 7.655 | 6.621 | 1.349 |
| NAND2xp5 | B->Y | (A) | cell_rise | 8.950 | 7.532 | 6.417 | 1.395 |
| OAI22xp5 | A1->Y | (!A2 * !B1 * B2) | cell_fall | 8.547 | 7.302 | 6.221 | 1.374 |
| OAI22xp5 | A1->Y | (!A2 * !B1 * B2) | cell_rise | 9.903 | 7.953 | 6.583 | 1.504 |
| OAI22xp5 | A1->Y | (!A2 * B1 * !B2) | cell_fall | 8.431 | 7.217 | 6.160 | 1.369 |
| OAI22xp5 | A1->Y | (!A2 * B1 * !B2) | cell_rise | 9.865 | 7.898 | 6.524 | 1.512 |
| OAI22xp5 | A1->Y | (!A2 * B1 * B2) | cell_fall | 7.446 | 6.485 | 5.591 | 1.332 |
| OAI22xp5 | A1->Y | (!A2 * B1 * B2) | cell_rise | 9.885 | 7.875 | 6.432 | 1.537 |
| OAI22xp5 | A2->Y | (!A1 * !B1 * B2) | cell_fall | 8.705 | 7.545 | 6.593 | 1.320 |
| OAI22xp5 | A2->Y | (!A1 * !B1 * B2) | cell_rise | 10.378 | 8.496 | 7.054 | 1.471 |
| OAI22xp5 | A2->Y | (!A1 * B1 * !B2) | cell_fall | 8.573 | 7.447 | 6.512 | 1.316 |
| OAI22xp5 | A2->Y | (!A1 * B1 * !B2) | cell_rise | 10.323 | 8.430 | 6.983 | 1.478 |
| OAI22xp5 | A2->Y | (!A1 * B1 * B2) | cell_fall | 7.596 | 6.720 | 5.944 | 1.278 |
| OAI22xp5 | A2->Y | (!A1 * B1 * B2) | cell_rise | 10.356 | 8.422 | 6.909 | 1.499 |
| OAI22xp5 | B1->Y | (!A1 * A2 * !B2) | cell_fall | 7.806 | 6.539 | 5.570 | 1.401 |
| OAI22xp5 | B1->Y | (!A1 * A2 * !B2) | cell_rise | 9.659 | 7.712 | 6.189 | 1.561 |
| OAI22xp5 | B1->Y | (A1 * !A2 * !B2) | cell_fall | 7.716 | 6.473 | 5.521 | 1.398 |
| OAI22xp5 | B1->Y | (A1 * !A2 * !B2) | cell_rise | 9.628 | 7.666 | 6.143 | 1.567 |
| OAI22xp5 | B1->Y | (A1 * A2 * !B2) | cell_fall | 6.972 | 6.015 | 5.166 | 1.350 |
| OAI22xp5 | B1->Y | (A1 * A2 * !B2) | cell_rise | 9.597 | 7.661 | 6.154 | 1.559 |
| OAI22xp5 | B2->Y | (!A1 * A2 * !B1) | cell_fall | 7.933 | 6.733 | 5.881 | 1.349 |
| OAI22xp5 | B2->Y | (!A1 * A2 * !B1) | cell_rise | 10.071 | 8.232 | 6.643 | 1.516 |
| OAI22xp5 | B2->Y | (A1 * !A2 * !B1) | cell_fall | 7.831 | 6.654 | 5.817 | 1.346 |
| OAI22xp5 | B2->Y | (A1 * !A2 * !B1) | cell_rise | 10.028 | 8.174 | 6.586 | 1.522 |
| OAI22xp5 | B2->Y | (A1 * A2 * !B1) | cell_fall | 7.102 | 6.213 | 5.476 | 1.297 |
| OAI22xp5 | B2->Y | (A1 * A2 * !B1) | cell_rise | 9.993 | 8.169 | 6.604 | 1.513 |
| XNOR2xp5 | A->Y | (!B) | cell_fall | 7.856 | 6.520 | 5.556 | 1.414 |
| XNOR2xp5 | A->Y | (!B) | cell_rise | 9.714 | 7.697 | 6.179 | 1.572 |
| XNOR2xp5 | A->Y | (B) | cell_fall | 6.092 | 4.881 | 4.196 | 1.452 |
| XNOR2xp5 | A->Y | (B) | cell_rise | 4.172 | 3.521 | 3.196 | 1.305 |
| XNOR2xp5 | B->Y | (!A) | cell_fall | 7.932 | 6.674 | 5.868 | 1.352 |
| XNOR2xp5 | B->Y | (!A) | cell_rise | 10.072 | 8.158 | 6.632 | 1.519 |
| XNOR2xp5 | B->Y | (A) | cell_fall | 6.055 | 4.863 | 4.186 | 1.446 |
| XNOR2xp5 | B->Y | (A) | cell_rise | 4.138 | 3.465 | 3.104 | 1.333 |

## Largest spreads

| cell | arc | when | table | spread |
|---|---|---|---|---|
| AOI211xp5 | C->Y | (A1 * !A2 * !B) | cell_rise | 1.604 |
| MAJIxp5 | C->Y | (!A * B) | cell_rise | 1.575 |
| XNOR2xp5 | A->Y | (!B) | cell_rise | 1.572 |
Not in every flavour, so not reported: FAx1 (no L, SL).

![zeta against input slew](zeta_spread_tt.png): the arc of largest spread and the arc of smallest spread, per flavour.
