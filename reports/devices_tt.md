# Device fits, `python -m acsent.switching --check --flavours R L SL --build build --plots build/reports --devices-report build/reports/devices_tt.md` at commit a149581

Single n and p devices of each flavour (one fin, L = 20 nm) are swept in DC, and their drain current is fitted with eq. (8) of "Novel Timing Yield Improvement Circuits for High-Performance Low-Power Wide Fan-In Dynamic OR Gates" (Section III-C), I = k (W/L) (|Vgs| - |Vth|)^alpha, over two regions. The constant-current threshold is the drive at which a sweep from 0 V to VDD at |Vds| = VDD/2 crosses 352 nA (100 nA times Weff / L, Weff = 70.5 nm, L = 20 nm).

## Switching-voltage fits

The switching-voltage fit takes gate drives of VDD/2 ± 0.1 V at |Vds| = VDD/2, where the cells switch, and the VM prediction uses it. Its Vth is a parameter of the law over that region, not the device's threshold.

| flavour | type | Vth (V) | alpha | k (uA/V^alpha per fin) | fit region, drive (V) | Vds magnitude (V) | worst residual (%) | constant-current threshold (V) |
|---|---|---|---|---|---|---|---|---|
| R | n | 0.1744 ± 0.0046 | 3.640 ± 0.116 | 991.77 ± 102.60 | 0.250 to 0.450 | 0.35 | 12.1 | +0.2891 |
| R | p | -0.1676 ± 0.0029 | 3.236 ± 0.063 | 401.52 ± 21.32 | 0.250 to 0.450 | 0.35 | 6.0 | -0.2823 |
| L | n | 0.1916 ± 0.0020 | 1.979 ± 0.033 | 225.21 ± 7.84 | 0.250 to 0.450 | 0.35 | 4.6 | +0.2209 |
| L | p | -0.1662 ± 0.0020 | 2.260 ± 0.029 | 195.14 ± 4.82 | 0.250 to 0.450 | 0.35 | 2.6 | -0.2219 |
| SL | n | 0.1764 ± 0.0014 | 1.405 ± 0.014 | 132.84 ± 1.76 | 0.250 to 0.450 | 0.35 | 1.5 | +0.1586 |
| SL | p | -0.1547 ± 0.0021 | 1.682 ± 0.021 | 128.77 ± 2.07 | 0.250 to 0.450 | 0.35 | 1.5 | -0.1603 |

## Saturation fits

The saturation fit takes gate drives from 50 mV above the constant-current threshold up to VDD, from a sweep of its own at |Vds| = VDD. It is reported only. The two fits differ because they cover different parts of the device curve. The switching-voltage region of the R devices starts below the constant-current threshold, where the current still rises steeply, so the law follows it with a large alpha and a low Vth, while the saturation region lies wholly above threshold.

| flavour | type | Vth (V) | alpha | k (uA/V^alpha per fin) | fit region, drive (V) | Vds magnitude (V) | worst residual (%) |
|---|---|---|---|---|---|---|---|
| R | n | 0.2911 ± 0.0017 | 1.497 ± 0.018 | 143.11 ± 2.20 | 0.339 to 0.700 | 0.70 | 7.9 |
| R | p | -0.2607 ± 0.0024 | 1.770 ± 0.023 | 143.50 ± 2.16 | 0.332 to 0.700 | 0.70 | 6.2 |
| L | n | 0.2316 ± 0.0016 | 1.387 ± 0.016 | 131.04 ± 1.72 | 0.271 to 0.700 | 0.70 | 9.9 |
| L | p | -0.2112 ± 0.0025 | 1.649 ± 0.023 | 135.54 ± 2.06 | 0.272 to 0.700 | 0.70 | 9.1 |
| SL | n | 0.1722 ± 0.0016 | 1.334 ± 0.015 | 123.30 ± 1.52 | 0.209 to 0.700 | 0.70 | 13.1 |
| SL | p | -0.1599 ± 0.0026 | 1.537 ± 0.023 | 125.57 ± 1.89 | 0.210 to 0.700 | 0.70 | 12.5 |

## Fold factors

| flavour | type | stack | switching device from the rail | fold factor | lowest | highest |
|---|---|---|---|---|---|---|
| R | n | 2 | 1 | 0.979 | 0.944 | 0.998 |
| R | n | 2 | 2 | 0.817 | 0.672 | 0.981 |
| R | n | 3 | 1 | 0.962 | 0.888 | 0.997 |
| R | n | 3 | 2 | 0.806 | 0.652 | 0.979 |
| R | n | 3 | 3 | 0.705 | 0.516 | 0.963 |
| R | p | 2 | 1 | 0.963 | 0.899 | 0.995 |
| R | p | 2 | 2 | 0.808 | 0.665 | 0.966 |
| R | p | 3 | 1 | 0.933 | 0.812 | 0.991 |
| R | p | 3 | 2 | 0.789 | 0.630 | 0.962 |
| R | p | 3 | 3 | 0.692 | 0.510 | 0.936 |
| L | n | 2 | 1 | 0.969 | 0.916 | 0.995 |
| L | n | 2 | 2 | 0.736 | 0.649 | 0.892 |
| L | n | 3 | 1 | 0.932 | 0.801 | 0.990 |
| L | n | 3 | 2 | 0.723 | 0.624 | 0.888 |
| L | n | 3 | 3 | 0.594 | 0.488 | 0.810 |
| L | p | 2 | 1 | 0.944 | 0.854 | 0.989 |
| L | p | 2 | 2 | 0.737 | 0.631 | 0.890 |
| L | p | 3 | 1 | 0.891 | 0.723 | 0.980 |
| L | p | 3 | 2 | 0.714 | 0.587 | 0.882 |
| L | p | 3 | 3 | 0.597 | 0.472 | 0.806 |
| SL | n | 2 | 1 | 0.950 | 0.872 | 0.988 |
| SL | n | 2 | 2 | 0.692 | 0.646 | 0.780 |
| SL | n | 3 | 1 | 0.883 | 0.717 | 0.977 |
| SL | n | 3 | 2 | 0.674 | 0.605 | 0.774 |
| SL | n | 3 | 3 | 0.538 | 0.483 | 0.650 |
| SL | p | 2 | 1 | 0.913 | 0.804 | 0.980 |
| SL | p | 2 | 2 | 0.685 | 0.617 | 0.796 |
| SL | p | 3 | 1 | 0.828 | 0.644 | 0.963 |
| SL | p | 3 | 2 | 0.655 | 0.554 | 0.785 |
| SL | p | 3 | 3 | 0.533 | 0.454 | 0.671 |

## Predicted against measured VM

Every arc-state of the flavour:

![R](vm_R_tt.png)
![L](vm_L_tt.png)
![SL](vm_SL_tt.png)
