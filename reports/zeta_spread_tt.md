Made by `acsent spread --json build/release/json --slews 5 40 320 --plot build/reports/zeta_spread_tt.png` at commit 9edee00.

zeta is the slope of the per-cell JSON's line (conference paper, Section III, eq. (5)), refitted for each flavour over the common load range of the three flavours' rows at that input slew: from the highest of their lowest loads to the lowest of their highest. The spread is the largest zeta of R, L and SL over the smallest. It is reported, not judged.

## 5 ps input slew

| cell | arc | when | table | common range (fF) | zeta R (ps/fF) | zeta L (ps/fF) | zeta SL (ps/fF) | spread |
|---|---|---|---|---|---|---|---|---|
| AOI211xp5 | A1->Y | (A2 * !B * !C) | cell_fall | 0.36 to 23.04 | 9.031 | 7.226 | 6.226 | 1.451 |
| AOI211xp5 | A1->Y | (A2 * !B * !C) | cell_rise | 0.36 to 23.04 | 11.930 | 9.339 | 7.734 | 1.543 |
| AOI211xp5 | A2->Y | (A1 * !B * !C) | cell_fall | 0.36 to 23.04 | 9.034 | 7.228 | 6.227 | 1.451 |
| AOI211xp5 | A2->Y | (A1 * !B * !C) | cell_rise | 0.36 to 23.04 | 11.938 | 9.350 | 7.746 | 1.541 |
| AOI211xp5 | B->Y | (!A1 * !A2 * !C) | cell_fall | 0.36 to 23.04 | 5.122 | 4.271 | 3.795 | 1.350 |
| AOI211xp5 | B->Y | (!A1 * !A2 * !C) | cell_rise | 0.36 to 23.04 | 10.166 | 7.934 | 6.553 | 1.551 |
| AOI211xp5 | B->Y | (!A1 * A2 * !C) | cell_fall | 0.36 to 23.04 | 5.128 | 4.269 | 3.793 | 1.352 |
| AOI211xp5 | B->Y | (!A1 * A2 * !C) | cell_rise | 0.36 to 23.04 | 11.939 | 9.350 | 7.748 | 1.541 |
| AOI211xp5 | B->Y | (A1 * !A2 * !C) | cell_fall | 0.36 to 23.04 | 5.122 | 4.271 | 3.795 | 1.350 |
| AOI211xp5 | B->Y | (A1 * !A2 * !C) | cell_rise | 0.36 to 23.04 | 11.940 | 9.349 | 7.745 | 1.542 |
| AOI211xp5 | C->Y | (!A1 * !A2 * !B) | cell_fall | 0.36 to 23.04 | 5.129 | 4.276 | 3.800 | 1.350 |
| AOI211xp5 | C->Y | (!A1 * !A2 * !B) | cell_rise | 0.36 to 23.04 | 10.169 | 7.941 | 6.558 | 1.551 |
| AOI211xp5 | C->Y | (!A1 * A2 * !B) | cell_fall | 0.36 to 23.04 | 5.138 | 4.278 | 3.799 | 1.353 |
| AOI211xp5 | C->Y | (!A1 * A2 * !B) | cell_rise | 0.36 to 23.04 | 11.944 | 9.352 | 7.749 | 1.541 |
| AOI211xp5 | C->Y | (A1 * !A2 * !B) | cell_fall | 0.36 to 23.04 | 5.132 | 4.280 | 3.802 | 1.350 |
| AOI211xp5 | C->Y | (A1 * !A2 * !B) | cell_rise | 0.36 to 23.04 | 11.943 | 9.353 | 7.749 | 1.541 |
| BUFx8 | A->Y | - | cell_fall | 5.76 to 368.64 | 0.441 | 0.371 | 0.331 | 1.334 |
| BUFx8 | A->Y | - | cell_rise | 5.76 to 368.64 | 0.528 | 0.441 | 0.388 | 1.359 |
| FAx1 | A->CON | (!B * CI) | cell_fall | 0.72 to 46.08 | 6.102 | 4.882 | 4.207 | 1.451 |
| FAx1 | A->CON | (!B * CI) | cell_rise | 0.72 to 46.08 | 7.983 | 6.333 | 5.322 | 1.500 |
| FAx1 | A->CON | (B * !CI) | cell_fall | 0.72 to 46.08 | 6.021 | 4.814 | 4.146 | 1.452 |
| FAx1 | A->CON | (B * !CI) | cell_rise | 0.72 to 46.08 | 8.075 | 6.414 | 5.392 | 1.498 |
| FAx1 | A->SN | (!B * !CI) | cell_fall | 0.72 to 46.08 | 6.079 | 4.867 | 4.195 | 1.449 |
| FAx1 | A->SN | (!B * !CI) | cell_rise | 0.72 to 46.08 | 11.931 | 9.342 | 7.741 | 1.541 |
| FAx1 | A->SN | (!B * CI) | cell_fall | 0.72 to 46.08 | 19.491 | 14.709 | 11.956 | 1.630 |
| FAx1 | A->SN | (!B * CI) | cell_rise | 0.72 to 46.08 | 18.494 | 14.379 | 11.938 | 1.549 |
| FAx1 | A->SN | (B * !CI) | cell_fall | 0.72 to 46.08 | 19.715 | 14.899 | 12.121 | 1.627 |
| FAx1 | A->SN | (B * !CI) | cell_rise | 0.72 to 46.08 | 18.286 | 14.201 | 11.778 | 1.552 |
| FAx1 | A->SN | (B * CI) | cell_fall | 0.72 to 46.08 | 8.659 | 6.794 | 5.772 | 1.500 |
| FAx1 | A->SN | (B * CI) | cell_rise | 0.72 to 46.08 | 8.038 | 6.379 | 5.359 | 1.500 |
| FAx1 | B->CON | (!A * CI) | cell_fall | 0.72 to 46.08 | 6.019 | 4.813 | 4.146 | 1.452 |
| FAx1 | B->CON | (!A * CI) | cell_rise | 0.72 to 46.08 | 7.989 | 6.337 | 5.327 | 1.500 |
| FAx1 | B->CON | (A * !CI) | cell_fall | 0.72 to 46.08 | 6.024 | 4.817 | 4.150 | 1.452 |
| FAx1 | B->CON | (A * !CI) | cell_rise | 0.72 to 46.08 | 7.992 | 6.341 | 5.328 | 1.500 |
| FAx1 | B->SN | (!A * !CI) | cell_fall | 0.72 to 46.08 | 6.078 | 4.867 | 4.194 | 1.449 |
| FAx1 | B->SN | (!A * !CI) | cell_rise | 0.72 to 46.08 | 11.936 | 9.345 | 7.742 | 1.542 |
| FAx1 | B->SN | (!A * CI) | cell_fall | 0.72 to 46.08 | 19.496 | 14.713 | 11.960 | 1.630 |
| FAx1 | B->SN | (!A * CI) | cell_rise | 0.72 to 46.08 | 18.341 | 14.256 | 11.833 | 1.550 |
| FAx1 | B->SN | (A * !CI) | cell_fall | 0.72 to 46.08 | 19.575 | 14.789 | 12.027 | 1.628 |
| FAx1 | B->SN | (A * !CI) | cell_rise | 0.72 to 46.08 | 18.289 | 14.201 | 11.780 | 1.553 |
| FAx1 | B->SN | (A * CI) | cell_fall | 0.72 to 46.08 | 8.654 | 6.789 | 5.769 | 1.500 |
| FAx1 | B->SN | (A * CI) | cell_rise | 0.72 to 46.08 | 8.032 | 6.374 | 5.356 | 1.500 |
| FAx1 | CI->CON | (!A * B) | cell_fall | 0.72 to 46.08 | 6.026 | 4.814 | 4.146 | 1.453 |
| FAx1 | CI->CON | (!A * B) | cell_rise | 0.72 to 46.08 | 8.075 | 6.415 | 5.396 | 1.497 |
| FAx1 | CI->CON | (A * !B) | cell_fall | 0.72 to 46.08 | 6.105 | 4.886 | 4.210 | 1.450 |
| FAx1 | CI->CON | (A * !B) | cell_rise | 0.72 to 46.08 | 7.989 | 6.337 | 5.325 | 1.500 |
| FAx1 | CI->SN | (!A * !B) | cell_fall | 0.72 to 46.08 | 6.017 | 4.815 | 4.149 | 1.450 |
| FAx1 | CI->SN | (!A * !B) | cell_rise | 0.72 to 46.08 | 11.943 | 9.353 | 7.748 | 1.541 |
| FAx1 | CI->SN | (!A * B) | cell_fall | 0.72 to 46.08 | 19.714 | 14.899 | 12.123 | 1.626 |
| FAx1 | CI->SN | (!A * B) | cell_rise | 0.72 to 46.08 | 18.336 | 14.253 | 11.831 | 1.550 |
| FAx1 | CI->SN | (A * !B) | cell_fall | 0.72 to 46.08 | 19.565 | 14.780 | 12.022 | 1.627 |
| FAx1 | CI->SN | (A * !B) | cell_rise | 0.72 to 46.08 | 18.495 | 14.381 | 11.939 | 1.549 |
| FAx1 | CI->SN | (A * B) | cell_fall | 0.72 to 46.08 | 8.662 | 6.797 | 5.775 | 1.500 |
| FAx1 | CI->SN | (A * B) | cell_rise | 0.72 to 46.08 | 7.975 | 6.323 | 5.312 | 1.501 |
| FAx1 | CON->SN | (!A * !B * CI) | cell_fall | 0.72 to 46.08 | 6.027 | 4.816 | 4.148 | 1.453 |
| FAx1 | CON->SN | (!A * B * !CI) | cell_fall | 0.72 to 46.08 | 6.090 | 4.875 | 4.202 | 1.449 |
| FAx1 | CON->SN | (!A * B * CI) | cell_rise | 0.72 to 46.08 | 8.040 | 6.385 | 5.367 | 1.498 |
| FAx1 | CON->SN | (A * !B * !CI) | cell_fall | 0.72 to 46.08 | 6.084 | 4.870 | 4.198 | 1.449 |
| FAx1 | CON->SN | (A * !B * CI) | cell_rise | 0.72 to 46.08 | 8.044 | 6.385 | 5.368 | 1.498 |
| FAx1 | CON->SN | (A * B * !CI) | cell_rise | 0.72 to 46.08 | 7.980 | 6.327 | 5.312 | 1.502 |
| INVx1 | A->Y | - | cell_fall | 0.72 to 46.08 | 3.413 | 2.845 | 2.528 | 1.350 |
| INVx1 | A->Y | - | cell_rise | 0.72 to 46.08 | 4.061 | 3.358 | 2.943 | 1.380 |
| MAJIxp5 | A->Y | (!B * C) | cell_fall | 0.36 to 23.04 | 6.114 | 4.896 | 4.217 | 1.450 |
| MAJIxp5 | A->Y | (!B * C) | cell_rise | 0.36 to 23.04 | 8.099 | 6.430 | 5.401 | 1.500 |
| MAJIxp5 | A->Y | (B * !C) | cell_fall | 0.36 to 23.04 | 6.133 | 4.900 | 4.216 | 1.455 |
| MAJIxp5 | A->Y | (B * !C) | cell_rise | 0.36 to 23.04 | 8.079 | 6.418 | 5.395 | 1.498 |
| MAJIxp5 | B->Y | (!A * C) | cell_fall | 0.36 to 23.04 | 6.044 | 4.837 | 4.165 | 1.451 |
| MAJIxp5 | B->Y | (!A * C) | cell_rise | 0.36 to 23.04 | 8.103 | 6.440 | 5.414 | 1.497 |
| MAJIxp5 | B->Y | (A * !C) | cell_fall | 0.36 to 23.04 | 6.115 | 4.896 | 4.219 | 1.450 |
| MAJIxp5 | B->Y | (A * !C) | cell_rise | 0.36 to 23.04 | 8.003 | 6.354 | 5.339 | 1.499 |
| MAJIxp5 | C->Y | (!A * B) | cell_fall | 0.36 to 23.04 | 6.035 | 4.825 | 4.154 | 1.453 |
| MAJIxp5 | C->Y | (!A * B) | cell_rise | 0.36 to 23.04 | 8.074 | 6.412 | 5.390 | 1.498 |
| MAJIxp5 | C->Y | (A * !B) | cell_fall | 0.36 to 23.04 | 6.106 | 4.887 | 4.210 | 1.450 |
| MAJIxp5 | C->Y | (A * !B) | cell_rise | 0.36 to 23.04 | 7.988 | 6.336 | 5.320 | 1.502 |
| NAND2xp5 | A->Y | (B) | cell_fall | 0.36 to 23.04 | 6.016 | 4.809 | 4.143 | 1.452 |
| NAND2xp5 | A->Y | (B) | cell_rise | 0.36 to 23.04 | 6.088 | 5.035 | 4.412 | 1.380 |
| NAND2xp5 | B->Y | (A) | cell_fall | 0.36 to 23.04 | 6.021 | 4.813 | 4.145 | 1.452 |
| NAND2xp5 | B->Y | (A) | cell_rise | 0.36 to 23.04 | 6.099 | 5.046 | 4.423 | 1.379 |
| OAI22xp5 | A1->Y | (!A2 * !B1 * B2) | cell_fall | 0.36 to 23.04 | 6.019 | 4.813 | 4.144 | 1.452 |
| OAI22xp5 | A1->Y | (!A2 * !B1 * B2) | cell_rise | 0.36 to 23.04 | 7.990 | 6.340 | 5.325 | 1.500 |
| OAI22xp5 | A1->Y | (!A2 * B1 * !B2) | cell_fall | 0.36 to 23.04 | 6.021 | 4.814 | 4.145 | 1.452 |
| OAI22xp5 | A1->Y | (!A2 * B1 * !B2) | cell_rise | 0.36 to 23.04 | 7.996 | 6.343 | 5.325 | 1.502 |
| OAI22xp5 | A1->Y | (!A2 * B1 * B2) | cell_fall | 0.36 to 23.04 | 4.602 | 3.722 | 3.230 | 1.425 |
| OAI22xp5 | A1->Y | (!A2 * B1 * B2) | cell_rise | 0.36 to 23.04 | 7.990 | 6.340 | 5.326 | 1.500 |
| OAI22xp5 | A2->Y | (!A1 * !B1 * B2) | cell_fall | 0.36 to 23.04 | 6.025 | 4.818 | 4.150 | 1.452 |
| OAI22xp5 | A2->Y | (!A1 * !B1 * B2) | cell_rise | 0.36 to 23.04 | 7.994 | 6.342 | 5.328 | 1.500 |
| OAI22xp5 | A2->Y | (!A1 * B1 * !B2) | cell_fall | 0.36 to 23.04 | 6.024 | 4.819 | 4.150 | 1.452 |
| OAI22xp5 | A2->Y | (!A1 * B1 * !B2) | cell_rise | 0.36 to 23.04 | 8.000 | 6.344 | 5.327 | 1.502 |
| OAI22xp5 | A2->Y | (!A1 * B1 * B2) | cell_fall | 0.36 to 23.04 | 4.606 | 3.723 | 3.233 | 1.425 |
| OAI22xp5 | A2->Y | (!A1 * B1 * B2) | cell_rise | 0.36 to 23.04 | 7.995 | 6.340 | 5.330 | 1.500 |
| OAI22xp5 | B1->Y | (!A1 * A2 * !B2) | cell_fall | 0.36 to 23.04 | 6.015 | 4.810 | 4.143 | 1.452 |
| OAI22xp5 | B1->Y | (!A1 * A2 * !B2) | cell_rise | 0.36 to 23.04 | 7.977 | 6.330 | 5.314 | 1.501 |
| OAI22xp5 | B1->Y | (A1 * !A2 * !B2) | cell_fall | 0.36 to 23.04 | 6.018 | 4.812 | 4.144 | 1.452 |
| OAI22xp5 | B1->Y | (A1 * !A2 * !B2) | cell_rise | 0.36 to 23.04 | 7.987 | 6.331 | 5.314 | 1.503 |
| OAI22xp5 | B1->Y | (A1 * A2 * !B2) | cell_fall | 0.36 to 23.04 | 4.637 | 3.708 | 3.196 | 1.451 |
| OAI22xp5 | B1->Y | (A1 * A2 * !B2) | cell_rise | 0.36 to 23.04 | 7.978 | 6.330 | 5.315 | 1.501 |
| OAI22xp5 | B2->Y | (!A1 * A2 * !B1) | cell_fall | 0.36 to 23.04 | 6.020 | 4.815 | 4.149 | 1.451 |
| OAI22xp5 | B2->Y | (!A1 * A2 * !B1) | cell_rise | 0.36 to 23.04 | 7.979 | 6.331 | 5.316 | 1.501 |
| OAI22xp5 | B2->Y | (A1 * !A2 * !B1) | cell_fall | 0.36 to 23.04 | 6.020 | 4.817 | 4.150 | 1.451 |
| OAI22xp5 | B2->Y | (A1 * !A2 * !B1) | cell_rise | 0.36 to 23.04 | 7.989 | 6.332 | 5.317 | 1.503 |
| OAI22xp5 | B2->Y | (A1 * A2 * !B1) | cell_fall | 0.36 to 23.04 | 4.640 | 3.711 | 3.199 | 1.450 |
| OAI22xp5 | B2->Y | (A1 * A2 * !B1) | cell_rise | 0.36 to 23.04 | 7.979 | 6.332 | 5.319 | 1.500 |
| XNOR2xp5 | A->Y | (!B) | cell_fall | 0.36 to 23.04 | 6.027 | 4.822 | 4.152 | 1.452 |
| XNOR2xp5 | A->Y | (!B) | cell_rise | 0.36 to 23.04 | 7.982 | 6.335 | 5.318 | 1.501 |
| XNOR2xp5 | A->Y | (B) | cell_fall | 0.36 to 23.04 | 6.052 | 4.843 | 4.170 | 1.451 |
| XNOR2xp5 | A->Y | (B) | cell_rise | 0.36 to 23.04 | 4.087 | 3.380 | 2.960 | 1.381 |
| XNOR2xp5 | B->Y | (!A) | cell_fall | 0.36 to 23.04 | 6.036 | 4.829 | 4.160 | 1.451 |
| XNOR2xp5 | B->Y | (!A) | cell_rise | 0.36 to 23.04 | 7.985 | 6.339 | 5.325 | 1.500 |
| XNOR2xp5 | B->Y | (A) | cell_fall | 0.36 to 23.04 | 5.973 | 4.778 | 4.118 | 1.450 |
| XNOR2xp5 | B->Y | (A) | cell_rise | 0.36 to 23.04 | 4.070 | 3.367 | 2.947 | 1.381 |

## 40 ps input slew

| cell | arc | when | table | common range (fF) | zeta R (ps/fF) | zeta L (ps/fF) | zeta SL (ps/fF) | spread |
|---|---|---|---|---|---|---|---|---|
| AOI211xp5 | A1->Y | (A2 * !B * !C) | cell_fall | 0.36 to 23.04 | 9.078 | 7.272 | 6.244 | 1.454 |
| AOI211xp5 | A1->Y | (A2 * !B * !C) | cell_rise | 0.36 to 23.04 | 11.951 | 9.350 | 7.714 | 1.549 |
| AOI211xp5 | A2->Y | (A1 * !B * !C) | cell_fall | 0.36 to 23.04 | 9.074 | 7.276 | 6.255 | 1.451 |
| AOI211xp5 | A2->Y | (A1 * !B * !C) | cell_rise | 0.36 to 23.04 | 11.975 | 9.376 | 7.740 | 1.547 |
| AOI211xp5 | B->Y | (!A1 * !A2 * !C) | cell_fall | 0.36 to 23.04 | 5.158 | 4.328 | 3.862 | 1.336 |
| AOI211xp5 | B->Y | (!A1 * !A2 * !C) | cell_rise | 0.36 to 23.04 | 10.195 | 7.963 | 6.545 | 1.558 |
| AOI211xp5 | B->Y | (!A1 * A2 * !C) | cell_fall | 0.36 to 23.04 | 5.169 | 4.330 | 3.865 | 1.337 |
| AOI211xp5 | B->Y | (!A1 * A2 * !C) | cell_rise | 0.36 to 23.04 | 11.964 | 9.369 | 7.716 | 1.551 |
| AOI211xp5 | B->Y | (A1 * !A2 * !C) | cell_fall | 0.36 to 23.04 | 5.165 | 4.337 | 3.874 | 1.333 |
| AOI211xp5 | B->Y | (A1 * !A2 * !C) | cell_rise | 0.36 to 23.04 | 11.971 | 9.374 | 7.720 | 1.551 |
| AOI211xp5 | C->Y | (!A1 * !A2 * !B) | cell_fall | 0.36 to 23.04 | 5.154 | 4.323 | 3.849 | 1.339 |
| AOI211xp5 | C->Y | (!A1 * !A2 * !B) | cell_rise | 0.36 to 23.04 | 10.201 | 7.968 | 6.537 | 1.560 |
| AOI211xp5 | C->Y | (!A1 * A2 * !B) | cell_fall | 0.36 to 23.04 | 5.166 | 4.329 | 3.854 | 1.340 |
| AOI211xp5 | C->Y | (!A1 * A2 * !B) | cell_rise | 0.36 to 23.04 | 11.971 | 9.375 | 7.713 | 1.552 |
| AOI211xp5 | C->Y | (A1 * !A2 * !B) | cell_fall | 0.36 to 23.04 | 5.161 | 4.336 | 3.863 | 1.336 |
| AOI211xp5 | C->Y | (A1 * !A2 * !B) | cell_rise | 0.36 to 23.04 | 11.973 | 9.378 | 7.717 | 1.552 |
| BUFx8 | A->Y | - | cell_fall | 5.76 to 368.64 | 0.442 | 0.371 | 0.331 | 1.336 |
| BUFx8 | A->Y | - | cell_rise | 5.76 to 368.64 | 0.528 | 0.441 | 0.388 | 1.360 |
| FAx1 | A->CON | (!B * CI) | cell_fall | 0.72 to 46.08 | 6.107 | 4.891 | 4.208 | 1.451 |
| FAx1 | A->CON | (!B * CI) | cell_rise | 0.72 to 46.08 | 7.992 | 6.335 | 5.308 | 1.506 |
| FAx1 | A->CON | (B * !CI) | cell_fall | 0.72 to 46.08 | 6.026 | 4.821 | 4.146 | 1.454 |
| FAx1 | A->CON | (B * !CI) | cell_rise | 0.72 to 46.08 | 8.086 | 6.422 | 5.385 | 1.502 |
| FAx1 | A->SN | (!B * !CI) | cell_fall | 0.72 to 46.08 | 6.085 | 4.881 | 4.205 | 1.447 |
| FAx1 | A->SN | (!B * !CI) | cell_rise | 0.72 to 46.08 | 11.945 | 9.345 | 7.720 | 1.547 |
| FAx1 | A->SN | (!B * CI) | cell_fall | 0.72 to 46.08 | 19.499 | 14.714 | 11.945 | 1.632 |
| FAx1 | A->SN | (!B * CI) | cell_rise | 0.72 to 46.08 | 18.505 | 14.394 | 11.947 | 1.549 |
| FAx1 | A->SN | (B * !CI) | cell_fall | 0.72 to 46.08 | 19.727 | 14.910 | 12.117 | 1.628 |
| FAx1 | A->SN | (B * !CI) | cell_rise | 0.72 to 46.08 | 18.294 | 14.210 | 11.780 | 1.553 |
| FAx1 | A->SN | (B * CI) | cell_fall | 0.72 to 46.08 | 8.667 | 6.802 | 5.769 | 1.502 |
| FAx1 | A->SN | (B * CI) | cell_rise | 0.72 to 46.08 | 8.050 | 6.395 | 5.364 | 1.501 |
| FAx1 | B->CON | (!A * CI) | cell_fall | 0.72 to 46.08 | 6.033 | 4.833 | 4.163 | 1.449 |
| FAx1 | B->CON | (!A * CI) | cell_rise | 0.72 to 46.08 | 8.011 | 6.352 | 5.322 | 1.505 |
| FAx1 | B->CON | (A * !CI) | cell_fall | 0.72 to 46.08 | 6.039 | 4.829 | 4.156 | 1.453 |
| FAx1 | B->CON | (A * !CI) | cell_rise | 0.72 to 46.08 | 8.012 | 6.360 | 5.333 | 1.502 |
| FAx1 | B->SN | (!A * !CI) | cell_fall | 0.72 to 46.08 | 6.076 | 4.872 | 4.199 | 1.447 |
| FAx1 | B->SN | (!A * !CI) | cell_rise | 0.72 to 46.08 | 11.949 | 9.350 | 7.721 | 1.548 |
| FAx1 | B->SN | (!A * CI) | cell_fall | 0.72 to 46.08 | 19.520 | 14.728 | 11.956 | 1.633 |
| FAx1 | B->SN | (!A * CI) | cell_rise | 0.72 to 46.08 | 18.358 | 14.274 | 11.845 | 1.550 |
| FAx1 | B->SN | (A * !CI) | cell_fall | 0.72 to 46.08 | 19.596 | 14.807 | 12.030 | 1.629 |
| FAx1 | B->SN | (A * !CI) | cell_rise | 0.72 to 46.08 | 18.309 | 14.215 | 11.784 | 1.554 |
| FAx1 | B->SN | (A * CI) | cell_fall | 0.72 to 46.08 | 8.661 | 6.795 | 5.758 | 1.504 |
| FAx1 | B->SN | (A * CI) | cell_rise | 0.72 to 46.08 | 8.034 | 6.378 | 5.347 | 1.502 |
| FAx1 | CI->CON | (!A * B) | cell_fall | 0.72 to 46.08 | 6.039 | 4.826 | 4.154 | 1.454 |
| FAx1 | CI->CON | (!A * B) | cell_rise | 0.72 to 46.08 | 8.093 | 6.424 | 5.390 | 1.502 |
| FAx1 | CI->CON | (A * !B) | cell_fall | 0.72 to 46.08 | 6.117 | 4.897 | 4.217 | 1.450 |
| FAx1 | CI->CON | (A * !B) | cell_rise | 0.72 to 46.08 | 8.006 | 6.344 | 5.317 | 1.506 |
| FAx1 | CI->SN | (!A * !B) | cell_fall | 0.72 to 46.08 | 6.033 | 4.842 | 4.177 | 1.444 |
| FAx1 | CI->SN | (!A * !B) | cell_rise | 0.72 to 46.08 | 11.980 | 9.373 | 7.742 | 1.547 |
| FAx1 | CI->SN | (!A * B) | cell_fall | 0.72 to 46.08 | 19.730 | 14.908 | 12.117 | 1.628 |
| FAx1 | CI->SN | (!A * B) | cell_rise | 0.72 to 46.08 | 18.356 | 14.273 | 11.849 | 1.549 |
| FAx1 | CI->SN | (A * !B) | cell_fall | 0.72 to 46.08 | 19.584 | 14.793 | 12.020 | 1.629 |
| FAx1 | CI->SN | (A * !B) | cell_rise | 0.72 to 46.08 | 18.513 | 14.399 | 11.954 | 1.549 |
| FAx1 | CI->SN | (A * B) | cell_fall | 0.72 to 46.08 | 8.685 | 6.813 | 5.777 | 1.503 |
| FAx1 | CI->SN | (A * B) | cell_rise | 0.72 to 46.08 | 7.991 | 6.345 | 5.324 | 1.501 |
| FAx1 | CON->SN | (!A * !B * CI) | cell_fall | 0.72 to 46.08 | 6.044 | 4.835 | 4.161 | 1.452 |
| FAx1 | CON->SN | (!A * B * !CI) | cell_fall | 0.72 to 46.08 | 6.102 | 4.888 | 4.207 | 1.450 |
| FAx1 | CON->SN | (!A * B * CI) | cell_rise | 0.72 to 46.08 | 8.056 | 6.392 | 5.355 | 1.504 |
| FAx1 | CON->SN | (A * !B * !CI) | cell_fall | 0.72 to 46.08 | 6.098 | 4.888 | 4.211 | 1.448 |
| FAx1 | CON->SN | (A * !B * CI) | cell_rise | 0.72 to 46.08 | 8.058 | 6.393 | 5.357 | 1.504 |
| FAx1 | CON->SN | (A * B * !CI) | cell_rise | 0.72 to 46.08 | 7.996 | 6.335 | 5.302 | 1.508 |
| INVx1 | A->Y | - | cell_fall | 1.44 to 46.08 | 3.426 | 2.867 | 2.550 | 1.343 |
| INVx1 | A->Y | - | cell_rise | 1.44 to 46.08 | 4.068 | 3.369 | 2.945 | 1.381 |
| MAJIxp5 | A->Y | (!B * C) | cell_fall | 0.36 to 23.04 | 6.160 | 4.960 | 4.289 | 1.436 |
| MAJIxp5 | A->Y | (!B * C) | cell_rise | 0.36 to 23.04 | 8.147 | 6.469 | 5.409 | 1.506 |
| MAJIxp5 | A->Y | (B * !C) | cell_fall | 0.72 to 23.04 | 6.162 | 4.933 | 4.253 | 1.449 |
| MAJIxp5 | A->Y | (B * !C) | cell_rise | 0.36 to 23.04 | 8.118 | 6.456 | 5.409 | 1.501 |
| MAJIxp5 | B->Y | (!A * C) | cell_fall | 0.36 to 23.04 | 6.097 | 4.904 | 4.225 | 1.443 |
| MAJIxp5 | B->Y | (!A * C) | cell_rise | 0.36 to 23.04 | 8.159 | 6.510 | 5.454 | 1.496 |
| MAJIxp5 | B->Y | (A * !C) | cell_fall | 0.36 to 23.04 | 6.171 | 4.980 | 4.298 | 1.436 |
| MAJIxp5 | B->Y | (A * !C) | cell_rise | 0.36 to 23.04 | 8.055 | 6.395 | 5.344 | 1.507 |
| MAJIxp5 | C->Y | (!A * B) | cell_fall | 0.36 to 23.04 | 6.066 | 4.873 | 4.188 | 1.448 |
| MAJIxp5 | C->Y | (!A * B) | cell_rise | 0.36 to 23.04 | 8.106 | 6.452 | 5.388 | 1.505 |
| MAJIxp5 | C->Y | (A * !B) | cell_fall | 0.36 to 23.04 | 6.134 | 4.935 | 4.248 | 1.444 |
| MAJIxp5 | C->Y | (A * !B) | cell_rise | 0.36 to 23.04 | 8.014 | 6.363 | 5.305 | 1.511 |
| NAND2xp5 | A->Y | (B) | cell_fall | 0.36 to 23.04 | 6.065 | 4.881 | 4.209 | 1.441 |
| NAND2xp5 | A->Y | (B) | cell_rise | 0.36 to 23.04 | 6.123 | 5.078 | 4.435 | 1.381 |
| NAND2xp5 | B->Y | (A) | cell_fall | 0.72 to 23.04 | 6.056 | 4.867 | 4.206 | 1.440 |
| NAND2xp5 | B->Y | (A) | cell_rise | 0.72 to 23.04 | 6.136 | 5.085 | 4.440 | 1.382 |
| OAI22xp5 | A1->Y | (!A2 * !B1 * B2) | cell_fall | 0.36 to 23.04 | 6.058 | 4.882 | 4.202 | 1.442 |
| OAI22xp5 | A1->Y | (!A2 * !B1 * B2) | cell_rise | 0.36 to 23.04 | 8.039 | 6.392 | 5.334 | 1.507 |
| OAI22xp5 | A1->Y | (!A2 * B1 * !B2) | cell_fall | 0.36 to 23.04 | 6.050 | 4.868 | 4.190 | 1.444 |
| OAI22xp5 | A1->Y | (!A2 * B1 * !B2) | cell_rise | 0.36 to 23.04 | 8.046 | 6.390 | 5.324 | 1.511 |
| OAI22xp5 | A1->Y | (!A2 * B1 * B2) | cell_fall | 0.72 to 23.04 | 4.632 | 3.783 | 3.296 | 1.405 |
| OAI22xp5 | A1->Y | (!A2 * B1 * B2) | cell_rise | 0.36 to 23.04 | 8.037 | 6.388 | 5.321 | 1.511 |
| OAI22xp5 | A2->Y | (!A1 * !B1 * B2) | cell_fall | 0.72 to 23.04 | 6.056 | 4.862 | 4.197 | 1.443 |
| OAI22xp5 | A2->Y | (!A1 * !B1 * B2) | cell_rise | 0.36 to 23.04 | 8.040 | 6.387 | 5.348 | 1.503 |
| OAI22xp5 | A2->Y | (!A1 * B1 * !B2) | cell_fall | 0.72 to 23.04 | 6.049 | 4.852 | 4.186 | 1.445 |
| OAI22xp5 | A2->Y | (!A1 * B1 * !B2) | cell_rise | 0.36 to 23.04 | 8.046 | 6.381 | 5.336 | 1.508 |
| OAI22xp5 | A2->Y | (!A1 * B1 * B2) | cell_fall | 1.44 to 23.04 | 4.620 | 3.756 | 3.271 | 1.413 |
| OAI22xp5 | A2->Y | (!A1 * B1 * B2) | cell_rise | 0.36 to 23.04 | 8.041 | 6.383 | 5.335 | 1.507 |
| OAI22xp5 | B1->Y | (!A1 * A2 * !B2) | cell_fall | 0.36 to 23.04 | 6.046 | 4.863 | 4.175 | 1.448 |
| OAI22xp5 | B1->Y | (!A1 * A2 * !B2) | cell_rise | 0.36 to 23.04 | 8.003 | 6.357 | 5.296 | 1.511 |
| OAI22xp5 | B1->Y | (A1 * !A2 * !B2) | cell_fall | 0.36 to 23.04 | 6.041 | 4.853 | 4.167 | 1.450 |
| OAI22xp5 | B1->Y | (A1 * !A2 * !B2) | cell_rise | 0.36 to 23.04 | 8.010 | 6.353 | 5.287 | 1.515 |
| OAI22xp5 | B1->Y | (A1 * A2 * !B2) | cell_fall | 0.36 to 23.04 | 4.682 | 3.792 | 3.277 | 1.429 |
| OAI22xp5 | B1->Y | (A1 * A2 * !B2) | cell_rise | 0.36 to 23.04 | 7.999 | 6.350 | 5.290 | 1.512 |
| OAI22xp5 | B2->Y | (!A1 * A2 * !B1) | cell_fall | 0.36 to 23.04 | 6.071 | 4.883 | 4.206 | 1.443 |
| OAI22xp5 | B2->Y | (!A1 * A2 * !B1) | cell_rise | 0.36 to 23.04 | 8.004 | 6.352 | 5.310 | 1.507 |
| OAI22xp5 | B2->Y | (A1 * !A2 * !B1) | cell_fall | 0.36 to 23.04 | 6.062 | 4.872 | 4.196 | 1.445 |
| OAI22xp5 | B2->Y | (A1 * !A2 * !B1) | cell_rise | 0.36 to 23.04 | 8.011 | 6.348 | 5.299 | 1.512 |
| OAI22xp5 | B2->Y | (A1 * A2 * !B1) | cell_fall | 0.72 to 23.04 | 4.677 | 3.776 | 3.270 | 1.430 |
| OAI22xp5 | B2->Y | (A1 * A2 * !B1) | cell_rise | 0.36 to 23.04 | 8.001 | 6.347 | 5.298 | 1.510 |
| XNOR2xp5 | A->Y | (!B) | cell_fall | 0.36 to 23.04 | 6.068 | 4.875 | 4.184 | 1.450 |
| XNOR2xp5 | A->Y | (!B) | cell_rise | 0.36 to 23.04 | 8.006 | 6.359 | 5.300 | 1.511 |
| XNOR2xp5 | A->Y | (B) | cell_fall | 0.36 to 23.04 | 6.061 | 4.848 | 4.168 | 1.454 |
| XNOR2xp5 | A->Y | (B) | cell_rise | 0.36 to 23.04 | 4.098 | 3.397 | 2.971 | 1.379 |
| XNOR2xp5 | B->Y | (!A) | cell_fall | 0.36 to 23.04 | 6.093 | 4.898 | 4.213 | 1.446 |
| XNOR2xp5 | B->Y | (!A) | cell_rise | 0.36 to 23.04 | 8.007 | 6.356 | 5.311 | 1.508 |
| XNOR2xp5 | B->Y | (A) | cell_fall | 0.36 to 23.04 | 5.996 | 4.799 | 4.127 | 1.453 |
| XNOR2xp5 | B->Y | (A) | cell_rise | 0.36 to 23.04 | 4.086 | 3.387 | 2.960 | 1.380 |

## 320 ps input slew

| cell | arc | when | table | common range (fF) | zeta R (ps/fF) | zeta L (ps/fF) | zeta SL (ps/fF) | spread |
|---|---|---|---|---|---|---|---|---|
| AOI211xp5 | A1->Y | (A2 * !B * !C) | cell_fall | 5.76 to 23.04 | 9.378 | 7.745 | 6.750 | 1.389 |
| AOI211xp5 | A1->Y | (A2 * !B * !C) | cell_rise | 5.76 to 23.04 | 12.065 | 9.636 | 7.952 | 1.517 |
| AOI211xp5 | A2->Y | (A1 * !B * !C) | cell_fall | 5.76 to 23.04 | 9.385 | 7.946 | 7.070 | 1.327 |
| AOI211xp5 | A2->Y | (A1 * !B * !C) | cell_rise | 5.76 to 23.04 | 12.092 | 9.695 | 8.085 | 1.496 |
| AOI211xp5 | B->Y | (!A1 * !A2 * !C) | cell_fall | 5.76 to 23.04 | 6.041 | 5.620 | 5.159 | 1.171 |
| AOI211xp5 | B->Y | (!A1 * !A2 * !C) | cell_rise | 4.32 to 23.04 | 10.643 | 8.525 | 6.975 | 1.526 |
| AOI211xp5 | B->Y | (!A1 * A2 * !C) | cell_fall | 5.76 to 23.04 | 6.053 | 5.636 | 5.188 | 1.167 |
| AOI211xp5 | B->Y | (!A1 * A2 * !C) | cell_rise | 4.32 to 23.04 | 12.265 | 9.687 | 7.830 | 1.566 |
| AOI211xp5 | B->Y | (A1 * !A2 * !C) | cell_fall | 5.76 to 23.04 | 6.066 | 5.652 | 5.207 | 1.165 |
| AOI211xp5 | B->Y | (A1 * !A2 * !C) | cell_rise | 4.32 to 23.04 | 12.281 | 9.702 | 7.837 | 1.567 |
| AOI211xp5 | C->Y | (!A1 * !A2 * !B) | cell_fall | 5.76 to 23.04 | 6.004 | 5.562 | 5.033 | 1.193 |
| AOI211xp5 | C->Y | (!A1 * !A2 * !B) | cell_rise | 4.32 to 23.04 | 10.589 | 8.352 | 6.741 | 1.571 |
| AOI211xp5 | C->Y | (!A1 * A2 * !B) | cell_fall | 5.76 to 23.04 | 6.017 | 5.582 | 5.072 | 1.186 |
| AOI211xp5 | C->Y | (!A1 * A2 * !B) | cell_rise | 2.88 to 23.04 | 12.384 | 9.686 | 7.736 | 1.601 |
| AOI211xp5 | C->Y | (A1 * !A2 * !B) | cell_fall | 5.76 to 23.04 | 6.029 | 5.597 | 5.090 | 1.185 |
| AOI211xp5 | C->Y | (A1 * !A2 * !B) | cell_rise | 4.32 to 23.04 | 12.252 | 9.575 | 7.653 | 1.601 |
| BUFx8 | A->Y | - | cell_fall | 5.76 to 368.64 | 0.447 | 0.376 | 0.336 | 1.333 |
| BUFx8 | A->Y | - | cell_rise | 5.76 to 368.64 | 0.529 | 0.442 | 0.388 | 1.365 |
| FAx1 | A->CON | (!B * CI) | cell_fall | 11.52 to 46.08 | 6.179 | 5.028 | 4.323 | 1.429 |
| FAx1 | A->CON | (!B * CI) | cell_rise | 5.76 to 46.08 | 8.126 | 6.497 | 5.336 | 1.523 |
| FAx1 | A->CON | (B * !CI) | cell_fall | 11.52 to 46.08 | 6.096 | 4.960 | 4.269 | 1.428 |
| FAx1 | A->CON | (B * !CI) | cell_rise | 5.76 to 46.08 | 8.223 | 6.582 | 5.405 | 1.522 |
| FAx1 | A->SN | (!B * !CI) | cell_fall | 11.52 to 46.08 | 6.171 | 5.043 | 4.389 | 1.406 |
| FAx1 | A->SN | (!B * !CI) | cell_rise | 5.76 to 46.08 | 11.982 | 9.339 | 7.527 | 1.592 |
| FAx1 | A->SN | (!B * CI) | cell_fall | 5.76 to 46.08 | 19.564 | 14.798 | 11.916 | 1.642 |
| FAx1 | A->SN | (!B * CI) | cell_rise | 5.76 to 46.08 | 18.635 | 14.581 | 12.086 | 1.542 |
| FAx1 | A->SN | (B * !CI) | cell_fall | 5.76 to 46.08 | 19.804 | 14.997 | 12.080 | 1.639 |
| FAx1 | A->SN | (B * !CI) | cell_rise | 5.76 to 46.08 | 18.407 | 14.390 | 11.928 | 1.543 |
| FAx1 | A->SN | (B * CI) | cell_fall | 5.76 to 46.08 | 8.773 | 6.956 | 5.841 | 1.502 |
| FAx1 | A->SN | (B * CI) | cell_rise | 11.52 to 46.08 | 8.080 | 6.452 | 5.371 | 1.504 |
| FAx1 | B->CON | (!A * CI) | cell_fall | 11.52 to 46.08 | 6.115 | 4.993 | 4.336 | 1.410 |
| FAx1 | B->CON | (!A * CI) | cell_rise | 5.76 to 46.08 | 8.116 | 6.529 | 5.435 | 1.493 |
| FAx1 | B->CON | (A * !CI) | cell_fall | 11.52 to 46.08 | 6.075 | 5.003 | 4.388 | 1.384 |
| FAx1 | B->CON | (A * !CI) | cell_rise | 5.76 to 46.08 | 8.165 | 6.555 | 5.443 | 1.500 |
| FAx1 | B->SN | (!A * !CI) | cell_fall | 11.52 to 46.08 | 6.159 | 5.025 | 4.349 | 1.416 |
| FAx1 | B->SN | (!A * !CI) | cell_rise | 5.76 to 46.08 | 11.981 | 9.304 | 7.434 | 1.612 |
| FAx1 | B->SN | (!A * CI) | cell_fall | 5.76 to 46.08 | 19.551 | 14.825 | 12.011 | 1.628 |
| FAx1 | B->SN | (!A * CI) | cell_rise | 5.76 to 46.08 | 18.492 | 14.492 | 12.071 | 1.532 |
| FAx1 | B->SN | (A * !CI) | cell_fall | 5.76 to 46.08 | 19.673 | 14.920 | 12.078 | 1.629 |
| FAx1 | B->SN | (A * !CI) | cell_rise | 5.76 to 46.08 | 18.425 | 14.496 | 12.098 | 1.523 |
| FAx1 | B->SN | (A * CI) | cell_fall | 5.76 to 46.08 | 8.748 | 6.879 | 5.732 | 1.526 |
| FAx1 | B->SN | (A * CI) | cell_rise | 5.76 to 46.08 | 8.194 | 6.570 | 5.411 | 1.514 |
| FAx1 | CI->CON | (!A * B) | cell_fall | 11.52 to 46.08 | 6.077 | 5.019 | 4.432 | 1.371 |
| FAx1 | CI->CON | (!A * B) | cell_rise | 5.76 to 46.08 | 8.207 | 6.626 | 5.559 | 1.476 |
| FAx1 | CI->CON | (A * !B) | cell_fall | 11.52 to 46.08 | 6.157 | 5.080 | 4.480 | 1.374 |
| FAx1 | CI->CON | (A * !B) | cell_rise | 11.52 to 46.08 | 7.981 | 6.365 | 5.338 | 1.495 |
| FAx1 | CI->SN | (!A * !B) | cell_fall | 11.52 to 46.08 | 6.129 | 5.021 | 4.400 | 1.393 |
| FAx1 | CI->SN | (!A * !B) | cell_rise | 5.76 to 46.08 | 11.970 | 9.352 | 7.603 | 1.574 |
| FAx1 | CI->SN | (!A * B) | cell_fall | 5.76 to 46.08 | 19.778 | 15.032 | 12.232 | 1.617 |
| FAx1 | CI->SN | (!A * B) | cell_rise | 5.76 to 46.08 | 18.516 | 14.598 | 12.234 | 1.513 |
| FAx1 | CI->SN | (A * !B) | cell_fall | 5.76 to 46.08 | 19.644 | 14.929 | 12.143 | 1.618 |
| FAx1 | CI->SN | (A * !B) | cell_rise | 5.76 to 46.08 | 18.664 | 14.712 | 12.328 | 1.514 |
| FAx1 | CI->SN | (A * B) | cell_fall | 11.52 to 46.08 | 8.654 | 6.824 | 5.792 | 1.494 |
| FAx1 | CI->SN | (A * B) | cell_rise | 11.52 to 46.08 | 8.025 | 6.420 | 5.373 | 1.494 |
| FAx1 | CON->SN | (!A * !B * CI) | cell_fall | 11.52 to 46.08 | 6.086 | 5.027 | 4.415 | 1.378 |
| FAx1 | CON->SN | (!A * B * !CI) | cell_fall | 11.52 to 46.08 | 6.142 | 5.065 | 4.445 | 1.382 |
| FAx1 | CON->SN | (!A * B * CI) | cell_rise | 11.52 to 46.08 | 8.038 | 6.408 | 5.348 | 1.503 |
| FAx1 | CON->SN | (A * !B * !CI) | cell_fall | 11.52 to 46.08 | 6.147 | 5.078 | 4.459 | 1.379 |
| FAx1 | CON->SN | (A * !B * CI) | cell_rise | 11.52 to 46.08 | 8.037 | 6.398 | 5.345 | 1.504 |
| FAx1 | CON->SN | (A * B * !CI) | cell_rise | 11.52 to 46.08 | 7.972 | 6.352 | 5.302 | 1.504 |
| INVx1 | A->Y | - | cell_fall | 11.52 to 46.08 | 3.748 | 3.399 | 3.153 | 1.189 |
| INVx1 | A->Y | - | cell_rise | 11.52 to 46.08 | 4.292 | 3.715 | 3.306 | 1.298 |
| MAJIxp5 | A->Y | (!B * C) | cell_fall | 5.76 to 23.04 | 6.916 | 6.140 | 5.493 | 1.259 |
| MAJIxp5 | A->Y | (!B * C) | cell_rise | 5.76 to 23.04 | 8.570 | 7.125 | 6.070 | 1.412 |
| MAJIxp5 | A->Y | (B * !C) | cell_fall | 5.76 to 23.04 | 6.937 | 6.152 | 5.492 | 1.263 |
| MAJIxp5 | A->Y | (B * !C) | cell_rise | 5.76 to 23.04 | 8.547 | 7.113 | 6.068 | 1.409 |
| MAJIxp5 | B->Y | (!A * C) | cell_fall | 5.76 to 23.04 | 6.818 | 6.024 | 5.297 | 1.287 |
| MAJIxp5 | B->Y | (!A * C) | cell_rise | 4.32 to 23.04 | 8.803 | 7.202 | 5.978 | 1.473 |
| MAJIxp5 | B->Y | (A * !C) | cell_fall | 8.64 to 23.04 | 6.427 | 5.568 | 4.873 | 1.319 |
| MAJIxp5 | B->Y | (A * !C) | cell_rise | 4.32 to 23.04 | 8.686 | 7.207 | 5.996 | 1.449 |
| MAJIxp5 | C->Y | (!A * B) | cell_fall | 5.76 to 23.04 | 6.649 | 5.631 | 4.861 | 1.368 |
| MAJIxp5 | C->Y | (!A * B) | cell_rise | 5.76 to 23.04 | 8.537 | 6.968 | 5.674 | 1.505 |
| MAJIxp5 | C->Y | (A * !B) | cell_fall | 5.76 to 23.04 | 6.723 | 5.695 | 4.903 | 1.371 |
| MAJIxp5 | C->Y | (A * !B) | cell_rise | 5.76 to 23.04 | 8.440 | 6.883 | 5.613 | 1.504 |
| NAND2xp5 | A->Y | (B) | cell_fall | 8.64 to 23.04 | 6.337 | 5.412 | 4.822 | 1.314 |
| NAND2xp5 | A->Y | (B) | cell_rise | 4.32 to 23.04 | 7.090 | 6.272 | 5.355 | 1.324 |
| NAND2xp5 | B->Y | (A) | cell_fall | 5.76 to 23.04 | 6.856 | 6.180 | 5.503 | 1.246 |
| NAND2xp5 | B->Y | (A) | cell_rise | 5.76 to 23.04 | 6.807 | 6.084 | 5.379 | 1.266 |
| OAI22xp5 | A1->Y | (!A2 * !B1 * B2) | cell_fall | 5.76 to 23.04 | 6.784 | 6.046 | 5.350 | 1.268 |
| OAI22xp5 | A1->Y | (!A2 * !B1 * B2) | cell_rise | 4.32 to 23.04 | 8.659 | 7.096 | 5.926 | 1.461 |
| OAI22xp5 | A1->Y | (!A2 * B1 * !B2) | cell_fall | 5.76 to 23.04 | 6.750 | 6.012 | 5.327 | 1.267 |
| OAI22xp5 | A1->Y | (!A2 * B1 * !B2) | cell_rise | 4.32 to 23.04 | 8.648 | 7.079 | 5.906 | 1.464 |
| OAI22xp5 | A1->Y | (!A2 * B1 * B2) | cell_fall | 5.76 to 23.04 | 5.743 | 5.286 | 4.731 | 1.214 |
| OAI22xp5 | A1->Y | (!A2 * B1 * B2) | cell_rise | 4.32 to 23.04 | 8.653 | 7.056 | 5.821 | 1.487 |
| OAI22xp5 | A2->Y | (!A1 * !B1 * B2) | cell_fall | 5.76 to 23.04 | 6.829 | 6.191 | 5.519 | 1.237 |
| OAI22xp5 | A2->Y | (!A1 * !B1 * B2) | cell_rise | 5.76 to 23.04 | 8.445 | 7.148 | 6.085 | 1.388 |
| OAI22xp5 | A2->Y | (!A1 * B1 * !B2) | cell_fall | 5.76 to 23.04 | 6.791 | 6.156 | 5.490 | 1.237 |
| OAI22xp5 | A2->Y | (!A1 * B1 * !B2) | cell_rise | 5.76 to 23.04 | 8.430 | 7.126 | 6.062 | 1.391 |
| OAI22xp5 | A2->Y | (!A1 * B1 * B2) | cell_fall | 8.64 to 23.04 | 5.445 | 5.139 | 4.661 | 1.168 |
| OAI22xp5 | A2->Y | (!A1 * B1 * B2) | cell_rise | 5.76 to 23.04 | 8.434 | 7.113 | 6.000 | 1.406 |
| OAI22xp5 | B1->Y | (!A1 * A2 * !B2) | cell_fall | 5.76 to 23.04 | 6.662 | 5.612 | 4.836 | 1.378 |
| OAI22xp5 | B1->Y | (!A1 * A2 * !B2) | cell_rise | 4.32 to 23.04 | 8.631 | 6.998 | 5.680 | 1.519 |
| OAI22xp5 | B1->Y | (A1 * !A2 * !B2) | cell_fall | 5.76 to 23.04 | 6.638 | 5.593 | 4.819 | 1.378 |
| OAI22xp5 | B1->Y | (A1 * !A2 * !B2) | cell_rise | 4.32 to 23.04 | 8.623 | 6.982 | 5.665 | 1.522 |
| OAI22xp5 | B1->Y | (A1 * A2 * !B2) | cell_fall | 8.64 to 23.04 | 5.195 | 4.762 | 4.205 | 1.235 |
| OAI22xp5 | B1->Y | (A1 * A2 * !B2) | cell_rise | 4.32 to 23.04 | 8.610 | 6.969 | 5.653 | 1.523 |
| OAI22xp5 | B2->Y | (!A1 * A2 * !B1) | cell_fall | 8.64 to 23.04 | 6.334 | 5.493 | 4.815 | 1.315 |
| OAI22xp5 | B2->Y | (!A1 * A2 * !B1) | cell_rise | 5.76 to 23.04 | 8.444 | 7.000 | 5.867 | 1.439 |
| OAI22xp5 | B2->Y | (A1 * !A2 * !B1) | cell_fall | 8.64 to 23.04 | 6.320 | 5.477 | 4.799 | 1.317 |
| OAI22xp5 | B2->Y | (A1 * !A2 * !B1) | cell_rise | 4.32 to 23.04 | 8.680 | 7.191 | 5.970 | 1.454 |
| OAI22xp5 | B2->Y | (A1 * A2 * !B1) | cell_fall | 8.64 to 23.04 | 5.222 | 4.812 | 4.326 | 1.207 |
| OAI22xp5 | B2->Y | (A1 * A2 * !B1) | cell_rise | 4.32 to 23.04 | 8.666 | 7.177 | 5.960 | 1.454 |
| XNOR2xp5 | A->Y | (!B) | cell_fall | 5.76 to 23.04 | 6.668 | 5.641 | 4.860 | 1.372 |
| XNOR2xp5 | A->Y | (!B) | cell_rise | 5.76 to 23.04 | 8.445 | 6.886 | 5.611 | 1.505 |
| XNOR2xp5 | A->Y | (B) | cell_fall | 0.36 to 23.04 | 6.092 | 4.881 | 4.196 | 1.452 |
| XNOR2xp5 | A->Y | (B) | cell_rise | 0.36 to 23.04 | 4.172 | 3.521 | 3.196 | 1.305 |
| XNOR2xp5 | B->Y | (!A) | cell_fall | 8.64 to 23.04 | 6.335 | 5.387 | 4.814 | 1.316 |
| XNOR2xp5 | B->Y | (!A) | cell_rise | 4.32 to 23.04 | 8.688 | 7.247 | 5.989 | 1.451 |
| XNOR2xp5 | B->Y | (A) | cell_fall | 0.36 to 23.04 | 6.055 | 4.863 | 4.186 | 1.446 |
| XNOR2xp5 | B->Y | (A) | cell_rise | 0.36 to 23.04 | 4.138 | 3.465 | 3.104 | 1.333 |

## Largest spreads

| cell | arc | when | table | spread |
|---|---|---|---|---|
| FAx1 | A->SN | (!B * CI) | cell_fall | 1.642 |
| AOI211xp5 | C->Y | (!A1 * A2 * !B) | cell_rise | 1.601 |
| OAI22xp5 | B1->Y | (A1 * A2 * !B2) | cell_rise | 1.523 |

![zeta against input slew](zeta_spread_tt.png): the arc of largest spread and the arc of smallest spread, per flavour.
