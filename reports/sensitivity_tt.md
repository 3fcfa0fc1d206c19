# Vth sensitivity and load budget, `python -m acsent.sensitivity INVx1 NAND2xp5 XNOR2xp5 AOI211xp5 --flavours R L SL --build build --json build/release/json --yield 99.87 --shift-mv 10 --avt 1 --monte-carlo --samples 500 --seed 20261221` at commit c2651e4: shift 10 mV, A_VT 1 mV um

At 20 ps input slew and the kit's load number 4 of each cell, 0.7 V and 25 C, the threshold magnitude is raised by 10 mV on every device at once (the common-shift sensitivity, per mV) and on each device on its own. sigma_i of each device is A_VT / sqrt(nfin Weff L), Weff 70.5 nm a fin and L 20 nm, an assumption because ASAP7 ships no mismatch model, and sigma of the delay is the root sum of squares of sensitivity_i sigma_i. A timing yield of 99.87 % gives n = 3.011 (eq. (6)). zeta and d0 are the line of the same arc, state, edge and slew row over its load range. The budget is n sigma / zeta and the linear largest load is where d0 + zeta C + n sigma equals the target, the nominal delay at the reference load (eq. (9)); outside the line's range it is listed. The played-back largest load is where ngspice's delay with every device at its most probable failing shift (n sigma_i^2 sensitivity_i / sigma) equals the target, within 0.5 %, by secant steps on the load. The linear error is the delay there at the linear largest load less the target, and the linear load less the played-back one.

## R

| cell | arc | state | edge | nominal (ps) | common shift (ps/mV) | sigma (ps) | zeta (ps/fF) | budget (fF) | linear largest load (fF) | played back (fF) | linear error (ps) | linear error (fF) | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | A->Y | always | cell_rise | 32.198 | +0.0952 | 1.450 | 4.066 | 1.074 | 4.713 | 4.713 | -0.025 | +0.000 | played back |
| INVx1_ASAP7_75t_R | A->Y | always | cell_fall | 28.048 | +0.0803 | 1.230 | 3.418 | 1.084 | 4.711 | 4.711 | -0.018 | +0.000 | played back |
| NAND2xp5_ASAP7_75t_R | A->Y | (B) | cell_rise | 28.059 | +0.0810 | 1.550 | 6.096 | 0.766 | 2.128 | 2.155 | -0.168 | -0.027 | played back |
| NAND2xp5_ASAP7_75t_R | A->Y | (B) | cell_fall | 26.022 | +0.0940 | 1.024 | 6.025 | 0.512 | 2.384 | 2.384 | -0.086 | +0.000 | played back |
| NAND2xp5_ASAP7_75t_R | B->Y | (A) | cell_rise | 27.429 | +0.0801 | 1.510 | 6.117 | 0.743 | 2.161 | 2.161 | -0.127 | +0.000 | played back |
| NAND2xp5_ASAP7_75t_R | B->Y | (A) | cell_fall | 26.591 | +0.0883 | 1.128 | 6.035 | 0.563 | 2.338 | 2.338 | -0.047 | +0.000 | played back |
| XNOR2xp5_ASAP7_75t_R | A->Y | (!B) | cell_rise | 34.841 | +0.1291 | 1.426 | 7.989 | 0.537 | 2.358 | 2.358 | -0.140 | +0.000 | played back |
| XNOR2xp5_ASAP7_75t_R | A->Y | (!B) | cell_fall | 28.017 | +0.1016 | 1.105 | 6.036 | 0.552 | 2.356 | 2.356 | -0.022 | +0.000 | played back |
| XNOR2xp5_ASAP7_75t_R | A->Y | (B) | cell_rise | 30.575 | +0.1092 | 1.105 | 4.092 | 0.813 | 2.148 | 2.148 | +0.074 | +0.000 | played back |
| XNOR2xp5_ASAP7_75t_R | A->Y | (B) | cell_fall | 39.292 | +0.1289 | 1.415 | 6.055 | 0.703 | 2.225 | 2.225 | +0.117 | +0.000 | played back |
| XNOR2xp5_ASAP7_75t_R | B->Y | (!A) | cell_rise | 35.505 | +0.1257 | 1.528 | 7.997 | 0.575 | 2.321 | 2.321 | -0.121 | +0.000 | played back |
| XNOR2xp5_ASAP7_75t_R | B->Y | (!A) | cell_fall | 27.746 | +0.1007 | 1.092 | 6.052 | 0.543 | 2.371 | 2.371 | +0.019 | +0.000 | played back |
| XNOR2xp5_ASAP7_75t_R | B->Y | (A) | cell_rise | 30.658 | +0.1004 | 1.060 | 4.078 | 0.783 | 2.161 | 2.161 | +0.076 | +0.000 | played back |
| XNOR2xp5_ASAP7_75t_R | B->Y | (A) | cell_fall | 37.912 | +0.1278 | 1.394 | 5.984 | 0.701 | 2.189 | 2.189 | -0.011 | +0.000 | played back |
| AOI211xp5_ASAP7_75t_R | A1->Y | (A2 * !B * !C) | cell_rise | 48.239 | +0.1853 | 1.928 | 11.944 | 0.486 | 2.406 | 2.406 | -0.089 | +0.000 | played back |
| AOI211xp5_ASAP7_75t_R | A1->Y | (A2 * !B * !C) | cell_fall | 37.736 | +0.1345 | 1.817 | 9.052 | 0.604 | 2.298 | 2.298 | -0.086 | +0.000 | played back |
| AOI211xp5_ASAP7_75t_R | A2->Y | (A1 * !B * !C) | cell_rise | 47.795 | +0.1831 | 1.896 | 11.959 | 0.477 | 2.419 | 2.419 | -0.006 | +0.000 | played back |
| AOI211xp5_ASAP7_75t_R | A2->Y | (A1 * !B * !C) | cell_fall | 38.618 | +0.1287 | 2.005 | 9.054 | 0.667 | 2.232 | 2.232 | -0.135 | +0.000 | played back |
| AOI211xp5_ASAP7_75t_R | B->Y | (!A1 * !A2 * !C) | cell_rise | 42.439 | +0.1626 | 1.420 | 10.180 | 0.420 | 2.473 | 2.473 | -0.014 | +0.000 | played back |
| AOI211xp5_ASAP7_75t_R | B->Y | (!A1 * !A2 * !C) | cell_fall | 26.059 | +0.0722 | 1.404 | 5.129 | 0.824 | 2.071 | 2.101 | -0.153 | -0.030 | played back |
| AOI211xp5_ASAP7_75t_R | B->Y | (!A1 * A2 * !C) | cell_rise | 49.526 | +0.1907 | 1.846 | 11.955 | 0.465 | 2.427 | 2.427 | -0.190 | +0.000 | played back |
| AOI211xp5_ASAP7_75t_R | B->Y | (!A1 * A2 * !C) | cell_fall | 25.559 | +0.0687 | 1.385 | 5.135 | 0.812 | 2.085 | 2.117 | -0.163 | -0.032 | played back |
| AOI211xp5_ASAP7_75t_R | B->Y | (A1 * !A2 * !C) | cell_rise | 48.151 | +0.1888 | 1.799 | 11.956 | 0.453 | 2.439 | 2.439 | -0.197 | +0.000 | played back |
| AOI211xp5_ASAP7_75t_R | B->Y | (A1 * !A2 * !C) | cell_fall | 25.429 | +0.0711 | 1.375 | 5.129 | 0.808 | 2.088 | 2.120 | -0.165 | -0.032 | played back |
| AOI211xp5_ASAP7_75t_R | C->Y | (!A1 * !A2 * !B) | cell_rise | 42.378 | +0.1674 | 1.352 | 10.186 | 0.400 | 2.495 | 2.495 | -0.031 | +0.000 | played back |
| AOI211xp5_ASAP7_75t_R | C->Y | (!A1 * !A2 * !B) | cell_fall | 26.678 | +0.0737 | 1.445 | 5.133 | 0.848 | 2.051 | 2.078 | -0.142 | -0.028 | played back |
| AOI211xp5_ASAP7_75t_R | C->Y | (!A1 * A2 * !B) | cell_rise | 49.629 | +0.1955 | 1.823 | 11.961 | 0.459 | 2.434 | 2.434 | -0.142 | +0.000 | played back |
| AOI211xp5_ASAP7_75t_R | C->Y | (!A1 * A2 * !B) | cell_fall | 26.170 | +0.0698 | 1.425 | 5.142 | 0.834 | 2.069 | 2.095 | -0.133 | -0.026 | played back |
| AOI211xp5_ASAP7_75t_R | C->Y | (A1 * !A2 * !B) | cell_rise | 48.268 | +0.1915 | 1.751 | 11.961 | 0.441 | 2.453 | 2.453 | -0.068 | +0.000 | played back |
| AOI211xp5_ASAP7_75t_R | C->Y | (A1 * !A2 * !B) | cell_fall | 26.035 | +0.0724 | 1.407 | 5.137 | 0.825 | 2.077 | 2.077 | -0.110 | +0.000 | played back |

Monte Carlo at NAND2xp5_ASAP7_75t_R A->Y (B), 20 ps and 2.88 fF, where its rise and fall sigma are 1.51 times apart (at the reference load the largest ratio is 1.51, NAND2xp5_ASAP7_75t_R A->Y (B)): 500 samples, seed 20261221.

| edge | root sum of squares (ps) | sample sigma (ps) | difference (%) |
|---|---|---|---|
| cell_rise | 1.550 | 1.494 | -3.6 |
| cell_fall | 1.024 | 1.043 | +1.9 |

The cell_rise delay with every device at its n = 2 most probable failing shift is 31.436 ps (nominal 28.059 ps), so 2.88 fF is the played-back largest load of that target. 490 of 500 samples are within it; the 97.72 % yield gives 479 to 496 at 99 % confidence.

Monte Carlo check passed: sigma within 10 % on both edges and the yield inside its interval.

## L

| cell | arc | state | edge | nominal (ps) | common shift (ps/mV) | sigma (ps) | zeta (ps/fF) | budget (fF) | linear largest load (fF) | played back (fF) | linear error (ps) | linear error (fF) | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_L | A->Y | always | cell_rise | 26.688 | +0.0657 | 1.028 | 3.363 | 0.920 | 4.876 | 4.876 | +0.025 | +0.000 | played back |
| INVx1_ASAP7_75t_L | A->Y | always | cell_fall | 23.208 | +0.0571 | 0.879 | 2.854 | 0.928 | 4.901 | 4.849 | +0.149 | +0.052 | played back |
| NAND2xp5_ASAP7_75t_L | A->Y | (B) | cell_rise | 23.335 | +0.0578 | 1.118 | 5.041 | 0.668 | 2.226 | 2.226 | -0.099 | +0.000 | played back |
| NAND2xp5_ASAP7_75t_L | A->Y | (B) | cell_fall | 20.303 | +0.0660 | 0.736 | 4.826 | 0.459 | 2.459 | 2.437 | +0.106 | +0.022 | played back |
| NAND2xp5_ASAP7_75t_L | B->Y | (A) | cell_rise | 22.772 | +0.0563 | 1.065 | 5.064 | 0.633 | 2.279 | 2.279 | +0.046 | +0.000 | played back |
| NAND2xp5_ASAP7_75t_L | B->Y | (A) | cell_fall | 21.313 | +0.0599 | 0.798 | 4.834 | 0.497 | 2.428 | 2.399 | +0.139 | +0.029 | played back |
| XNOR2xp5_ASAP7_75t_L | A->Y | (!B) | cell_rise | 27.606 | +0.0885 | 0.978 | 6.339 | 0.464 | 2.432 | 2.432 | -0.016 | +0.000 | played back |
| XNOR2xp5_ASAP7_75t_L | A->Y | (!B) | cell_fall | 21.850 | +0.0711 | 0.784 | 4.832 | 0.488 | 2.431 | 2.431 | +0.085 | +0.000 | played back |
| XNOR2xp5_ASAP7_75t_L | A->Y | (B) | cell_rise | 24.014 | +0.0782 | 0.818 | 3.387 | 0.727 | 2.244 | 2.192 | +0.175 | +0.052 | played back |
| XNOR2xp5_ASAP7_75t_L | A->Y | (B) | cell_fall | 31.717 | +0.0866 | 0.999 | 4.845 | 0.621 | 2.311 | 2.278 | +0.159 | +0.033 | played back |
| XNOR2xp5_ASAP7_75t_L | B->Y | (!A) | cell_rise | 28.565 | +0.0840 | 1.056 | 6.339 | 0.501 | 2.389 | 2.389 | -0.068 | +0.000 | played back |
| XNOR2xp5_ASAP7_75t_L | B->Y | (!A) | cell_fall | 21.656 | +0.0700 | 0.772 | 4.847 | 0.480 | 2.449 | 2.421 | +0.133 | +0.028 | played back |
| XNOR2xp5_ASAP7_75t_L | B->Y | (A) | cell_rise | 24.575 | +0.0720 | 0.790 | 3.375 | 0.705 | 2.245 | 2.245 | +0.106 | +0.000 | played back |
| XNOR2xp5_ASAP7_75t_L | B->Y | (A) | cell_fall | 30.416 | +0.0857 | 0.999 | 4.790 | 0.628 | 2.268 | 2.268 | +0.021 | +0.000 | played back |
| AOI211xp5_ASAP7_75t_L | A1->Y | (A2 * !B * !C) | cell_rise | 38.111 | +0.1216 | 1.316 | 9.345 | 0.424 | 2.464 | 2.464 | -0.040 | +0.000 | played back |
| AOI211xp5_ASAP7_75t_L | A1->Y | (A2 * !B * !C) | cell_fall | 29.744 | +0.0898 | 1.222 | 7.239 | 0.508 | 2.396 | 2.396 | -0.001 | +0.000 | played back |
| AOI211xp5_ASAP7_75t_L | A2->Y | (A1 * !B * !C) | cell_rise | 37.702 | +0.1216 | 1.306 | 9.363 | 0.420 | 2.476 | 2.476 | +0.008 | +0.000 | played back |
| AOI211xp5_ASAP7_75t_L | A2->Y | (A1 * !B * !C) | cell_fall | 30.994 | +0.0840 | 1.356 | 7.239 | 0.564 | 2.337 | 2.337 | +0.027 | +0.000 | played back |
| AOI211xp5_ASAP7_75t_L | B->Y | (!A1 * !A2 * !C) | cell_rise | 33.449 | +0.1091 | 1.004 | 7.945 | 0.380 | 2.509 | 2.509 | +0.015 | +0.000 | played back |
| AOI211xp5_ASAP7_75t_L | B->Y | (!A1 * !A2 * !C) | cell_fall | 21.654 | +0.0518 | 1.022 | 4.276 | 0.719 | 2.178 | 2.178 | -0.070 | +0.000 | played back |
| AOI211xp5_ASAP7_75t_L | B->Y | (!A1 * A2 * !C) | cell_rise | 38.888 | +0.1290 | 1.230 | 9.361 | 0.396 | 2.493 | 2.493 | -0.058 | +0.000 | played back |
| AOI211xp5_ASAP7_75t_L | B->Y | (!A1 * A2 * !C) | cell_fall | 21.333 | +0.0511 | 1.005 | 4.277 | 0.708 | 2.198 | 2.198 | -0.011 | +0.000 | played back |
| AOI211xp5_ASAP7_75t_L | B->Y | (A1 * !A2 * !C) | cell_rise | 37.746 | +0.1253 | 1.200 | 9.361 | 0.386 | 2.503 | 2.503 | -0.062 | +0.000 | played back |
| AOI211xp5_ASAP7_75t_L | B->Y | (A1 * !A2 * !C) | cell_fall | 21.090 | +0.0517 | 1.001 | 4.279 | 0.705 | 2.198 | 2.198 | -0.044 | +0.000 | played back |
| AOI211xp5_ASAP7_75t_L | C->Y | (!A1 * !A2 * !B) | cell_rise | 33.057 | +0.1133 | 0.948 | 7.953 | 0.359 | 2.535 | 2.535 | +0.021 | +0.000 | played back |
| AOI211xp5_ASAP7_75t_L | C->Y | (!A1 * !A2 * !B) | cell_fall | 22.174 | +0.0532 | 1.046 | 4.278 | 0.737 | 2.161 | 2.161 | -0.060 | +0.000 | played back |
| AOI211xp5_ASAP7_75t_L | C->Y | (!A1 * A2 * !B) | cell_rise | 38.707 | +0.1326 | 1.229 | 9.368 | 0.395 | 2.497 | 2.497 | -0.054 | +0.000 | played back |
| AOI211xp5_ASAP7_75t_L | C->Y | (!A1 * A2 * !B) | cell_fall | 21.849 | +0.0523 | 1.034 | 4.281 | 0.727 | 2.180 | 2.180 | -0.013 | +0.000 | played back |
| AOI211xp5_ASAP7_75t_L | C->Y | (A1 * !A2 * !B) | cell_rise | 37.556 | +0.1304 | 1.212 | 9.366 | 0.390 | 2.501 | 2.501 | -0.110 | +0.000 | played back |
| AOI211xp5_ASAP7_75t_L | C->Y | (A1 * !A2 * !B) | cell_fall | 21.602 | +0.0528 | 1.025 | 4.283 | 0.721 | 2.185 | 2.185 | -0.026 | +0.000 | played back |

Monte Carlo at NAND2xp5_ASAP7_75t_L A->Y (B), 20 ps and 2.88 fF, where its rise and fall sigma are 1.52 times apart (at the reference load the largest ratio is 1.52, NAND2xp5_ASAP7_75t_L A->Y (B)): 500 samples, seed 20261221.

| edge | root sum of squares (ps) | sample sigma (ps) | difference (%) |
|---|---|---|---|
| cell_rise | 1.118 | 1.070 | -4.4 |
| cell_fall | 0.736 | 0.751 | +2.1 |

The cell_rise delay with every device at its n = 2 most probable failing shift is 25.699 ps (nominal 23.335 ps), so 2.88 fF is the played-back largest load of that target. 491 of 500 samples are within it; the 97.72 % yield gives 479 to 496 at 99 % confidence.

Monte Carlo check passed: sigma within 10 % on both edges and the yield inside its interval.

## SL

| cell | arc | state | edge | nominal (ps) | common shift (ps/mV) | sigma (ps) | zeta (ps/fF) | budget (fF) | linear largest load (fF) | played back (fF) | linear error (ps) | linear error (fF) | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_SL | A->Y | always | cell_rise | 23.018 | +0.0482 | 0.777 | 2.944 | 0.794 | 5.010 | 5.010 | +0.096 | +0.000 | played back |
| INVx1_ASAP7_75t_SL | A->Y | always | cell_fall | 20.099 | +0.0443 | 0.705 | 2.536 | 0.838 | 5.018 | 4.935 | +0.209 | +0.082 | played back |
| NAND2xp5_ASAP7_75t_SL | A->Y | (B) | cell_rise | 20.143 | +0.0431 | 0.854 | 4.403 | 0.584 | 2.312 | 2.312 | +0.008 | +0.000 | played back |
| NAND2xp5_ASAP7_75t_SL | A->Y | (B) | cell_fall | 16.677 | +0.0500 | 0.595 | 4.157 | 0.431 | 2.508 | 2.453 | +0.229 | +0.055 | played back |
| NAND2xp5_ASAP7_75t_SL | B->Y | (A) | cell_rise | 19.643 | +0.0401 | 0.830 | 4.429 | 0.564 | 2.359 | 2.333 | +0.115 | +0.026 | played back |
| NAND2xp5_ASAP7_75t_SL | B->Y | (A) | cell_fall | 18.058 | +0.0444 | 0.624 | 4.166 | 0.451 | 2.510 | 2.432 | +0.321 | +0.077 | played back |
| XNOR2xp5_ASAP7_75t_SL | A->Y | (!B) | cell_rise | 22.781 | +0.0636 | 0.743 | 5.308 | 0.422 | 2.465 | 2.465 | -0.070 | +0.000 | played back |
| XNOR2xp5_ASAP7_75t_SL | A->Y | (!B) | cell_fall | 17.998 | +0.0525 | 0.621 | 4.155 | 0.450 | 2.474 | 2.441 | +0.136 | +0.033 | played back |
| XNOR2xp5_ASAP7_75t_SL | A->Y | (B) | cell_rise | 19.732 | +0.0563 | 0.663 | 2.963 | 0.673 | 2.298 | 2.239 | +0.175 | +0.059 | played back |
| XNOR2xp5_ASAP7_75t_SL | A->Y | (B) | cell_fall | 27.058 | +0.0606 | 0.788 | 4.169 | 0.570 | 2.356 | 2.356 | +0.117 | +0.000 | played back |
| XNOR2xp5_ASAP7_75t_SL | B->Y | (!A) | cell_rise | 24.051 | +0.0580 | 0.778 | 5.309 | 0.441 | 2.441 | 2.441 | -0.053 | +0.000 | played back |
| XNOR2xp5_ASAP7_75t_SL | B->Y | (!A) | cell_fall | 17.859 | +0.0515 | 0.617 | 4.172 | 0.446 | 2.485 | 2.449 | +0.149 | +0.036 | played back |
| XNOR2xp5_ASAP7_75t_SL | B->Y | (A) | cell_rise | 20.579 | +0.0521 | 0.640 | 2.954 | 0.652 | 2.296 | 2.257 | +0.118 | +0.040 | played back |
| XNOR2xp5_ASAP7_75t_SL | B->Y | (A) | cell_fall | 25.812 | +0.0603 | 0.802 | 4.126 | 0.585 | 2.313 | 2.313 | +0.012 | +0.000 | played back |
| AOI211xp5_ASAP7_75t_SL | A1->Y | (A2 * !B * !C) | cell_rise | 31.606 | +0.0832 | 0.940 | 7.722 | 0.367 | 2.511 | 2.511 | -0.046 | +0.000 | played back |
| AOI211xp5_ASAP7_75t_SL | A1->Y | (A2 * !B * !C) | cell_fall | 24.905 | +0.0654 | 0.917 | 6.227 | 0.443 | 2.455 | 2.455 | +0.038 | +0.000 | played back |
| AOI211xp5_ASAP7_75t_SL | A2->Y | (A1 * !B * !C) | cell_rise | 31.266 | +0.0817 | 0.945 | 7.742 | 0.367 | 2.520 | 2.520 | -0.031 | +0.000 | played back |
| AOI211xp5_ASAP7_75t_SL | A2->Y | (A1 * !B * !C) | cell_fall | 26.453 | +0.0615 | 1.037 | 6.228 | 0.502 | 2.395 | 2.395 | +0.004 | +0.000 | played back |
| AOI211xp5_ASAP7_75t_SL | B->Y | (!A1 * !A2 * !C) | cell_rise | 27.611 | +0.0749 | 0.762 | 6.550 | 0.350 | 2.535 | 2.535 | +0.001 | +0.000 | played back |
| AOI211xp5_ASAP7_75t_SL | B->Y | (!A1 * !A2 * !C) | cell_fall | 18.800 | +0.0406 | 0.821 | 3.800 | 0.650 | 2.262 | 2.262 | +0.036 | +0.000 | played back |
| AOI211xp5_ASAP7_75t_SL | B->Y | (!A1 * A2 * !C) | cell_rise | 31.962 | +0.0889 | 0.883 | 7.741 | 0.343 | 2.539 | 2.539 | -0.054 | +0.000 | played back |
| AOI211xp5_ASAP7_75t_SL | B->Y | (!A1 * A2 * !C) | cell_fall | 18.528 | +0.0399 | 0.805 | 3.799 | 0.638 | 2.281 | 2.255 | +0.101 | +0.027 | played back |
| AOI211xp5_ASAP7_75t_SL | B->Y | (A1 * !A2 * !C) | cell_rise | 30.978 | +0.0866 | 0.859 | 7.741 | 0.334 | 2.549 | 2.549 | -0.038 | +0.000 | played back |
| AOI211xp5_ASAP7_75t_SL | B->Y | (A1 * !A2 * !C) | cell_fall | 18.269 | +0.0404 | 0.803 | 3.803 | 0.636 | 2.288 | 2.261 | +0.104 | +0.027 | played back |
| AOI211xp5_ASAP7_75t_SL | C->Y | (!A1 * !A2 * !B) | cell_rise | 26.889 | +0.0796 | 0.752 | 6.555 | 0.346 | 2.542 | 2.542 | -0.079 | +0.000 | played back |
| AOI211xp5_ASAP7_75t_SL | C->Y | (!A1 * !A2 * !B) | cell_fall | 19.252 | +0.0416 | 0.838 | 3.799 | 0.664 | 2.242 | 2.242 | +0.027 | +0.000 | played back |
| AOI211xp5_ASAP7_75t_SL | C->Y | (!A1 * A2 * !B) | cell_rise | 31.474 | +0.0937 | 0.899 | 7.747 | 0.349 | 2.534 | 2.534 | -0.081 | +0.000 | played back |
| AOI211xp5_ASAP7_75t_SL | C->Y | (!A1 * A2 * !B) | cell_fall | 18.975 | +0.0410 | 0.832 | 3.800 | 0.660 | 2.254 | 2.254 | +0.047 | +0.000 | played back |
| AOI211xp5_ASAP7_75t_SL | C->Y | (A1 * !A2 * !B) | cell_rise | 30.496 | +0.0907 | 0.882 | 7.748 | 0.343 | 2.542 | 2.542 | -0.093 | +0.000 | played back |
| AOI211xp5_ASAP7_75t_SL | C->Y | (A1 * !A2 * !B) | cell_fall | 18.719 | +0.0412 | 0.822 | 3.805 | 0.651 | 2.269 | 2.269 | +0.077 | +0.000 | played back |

Monte Carlo at NAND2xp5_ASAP7_75t_SL A->Y (B), 20 ps and 11.52 fF, where its rise and fall sigma are 1.60 times apart (at the reference load the largest ratio is 1.44, NAND2xp5_ASAP7_75t_SL A->Y (B)): 500 samples, seed 20261221.

| edge | root sum of squares (ps) | sample sigma (ps) | difference (%) |
|---|---|---|---|
| cell_rise | 2.227 | 2.058 | -7.6 |
| cell_fall | 1.395 | 1.448 | +3.8 |

The cell_rise delay with every device at its n = 2 most probable failing shift is 62.722 ps (nominal 58.107 ps), so 11.52 fF is the played-back largest load of that target. 491 of 500 samples are within it; the 97.72 % yield gives 479 to 496 at 99 % confidence.

Monte Carlo check passed: sigma within 10 % on both edges and the yield inside its interval.

12 cells in 13.4 s, budget files in build/release/budget.
