# Mismatch record

The tc2 bench was run on 30 mismatch samples at tt with the fixed seeds of signoff. For each sample it searches the TC code against V_TC at gain code 16, searches the gain code at that TC code, and sweeps -40 to 125 C at both codes. The five-step tc bench, gain search alone with the TC code at 16, was run on 10 samples at ss and at ff, each at 27 C and its corner's supply. This file is written by `make mismatch` (scripts/records.py), and every figure below comes from those runs on revision d9b39b4.

    signoff sim signoff/heron_trim.toml tc2 --corner tt -j 3 --out /work/rec_m/build/mismatch/two_trims --samples 30
    signoff sim signoff/heron_trim.toml tc --corner ss_cold,ff_hot -j 3 --out /work/rec_m/build/mismatch/five_step --samples 10 --at temp=27

Not a sign-off. Schematic of brokaw_core, error_amp, startup, level_shift, buffer and 1 more; runs in build/mismatch/two_trims/spec

## After both trims, tt

| Figure | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|
| box TC (ppm/C) | 3.10 | 1.88 | 0.52 | 6.99 |
| VREF band (mV) | 0.892 | 0.503 | 0.177 | 1.855 |
| zero-slope temperature (C) | 44.8 | 81.8 | -40.0 | 125.0 |

The worst sample has a box TC of 6.99 ppm/C against the project's 15 ppm/C, and the widest band is 1.855 mV against 3.6 mV.

| Sample | TC code | gain code | box TC (ppm/C) | VREF band (mV) | zero-slope temperature (C) |
|---|---|---|---|---|---|
| 1 | 16 | 15 | 4.22 | 0.428 | -40.0 |
| 2 | 14 | 15 | 0.52 | 1.278 | 125.0 |
| 3 | 15 | 15 | 3.41 | 0.662 | -40.0 |
| 4 | 14 | 15 | 1.77 | 0.651 | 125.0 |
| 5 | 16 | 15 | 3.87 | 0.769 | -40.0 |
| 6 | 19 | 15 | 4.39 | 0.838 | -40.0 |
| 7 | 17 | 15 | 2.18 | 0.408 | -40.0 |
| 8 | 15 | 15 | 1.30 | 0.177 | 125.0 |
| 9 | 12 | 14 | 4.21 | 1.377 | 125.0 |
| 10 | 12 | 14 | 0.97 | 1.277 | -20.9 |
| 11 | 15 | 15 | 5.06 | 0.890 | -40.0 |
| 12 | 17 | 15 | 2.35 | 0.307 | 125.0 |
| 13 | 17 | 15 | 2.68 | 0.579 | -40.0 |
| 14 | 20 | 15 | 1.87 | 0.549 | 125.0 |
| 15 | 21 | 15 | 3.72 | 0.396 | -40.0 |
| 16 | 16 | 15 | 0.74 | 0.727 | -13.3 |
| 17 | 14 | 15 | 3.21 | 0.782 | 125.0 |
| 18 | 12 | 15 | 2.63 | 1.524 | 125.0 |
| 19 | 16 | 15 | 5.30 | 1.705 | 125.0 |
| 20 | 16 | 14 | 6.51 | 1.654 | 125.0 |
| 21 | 19 | 14 | 6.99 | 1.527 | 125.0 |
| 22 | 16 | 15 | 5.73 | 1.630 | 125.0 |
| 23 | 14 | 15 | 1.42 | 0.392 | -31.3 |
| 24 | 22 | 15 | 0.55 | 0.452 | 125.0 |
| 25 | 17 | 14 | 1.17 | 1.244 | -30.7 |
| 26 | 14 | 15 | 5.01 | 1.855 | 125.0 |
| 27 | 16 | 15 | 1.62 | 0.270 | -35.4 |
| 28 | 15 | 15 | 1.09 | 0.608 | 125.0 |
| 29 | 17 | 15 | 2.91 | 0.506 | -40.0 |
| 30 | 13 | 15 | 5.67 | 1.310 | -40.0 |

## Gain trim alone, ss_cold process and supply at 27 C

| Figure | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|
| VREF after the search (V) | 1.19987 | 0.00068 | 1.19898 | 1.20122 |
| box TC (ppm/C) | 29.23 | 14.89 | 2.59 | 51.69 |

0 of 10 samples exceed the specification's 60 ppm/C with the gain trim alone.

| Sample | searched code | VREF after the search (V) | box TC (ppm/C) |
|---|---|---|---|
| 1 | 12 | 1.20032 | 19.41 |
| 2 | 10 | 1.20061 | 37.29 |
| 3 | 11 | 1.19922 | 26.05 |
| 4 | 10 | 1.19959 | 38.19 |
| 5 | 12 | 1.19952 | 19.44 |
| 6 | 14 | 1.19898 | 2.59 |
| 7 | 13 | 1.20122 | 18.18 |
| 8 | 11 | 1.20008 | 32.93 |
| 9 | 8 | 1.19972 | 51.69 |
| 10 | 8 | 1.19947 | 46.49 |

## Gain trim alone, ff_hot process and supply at 27 C

| Figure | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|
| VREF after the search (V) | 1.19934 | 0.00063 | 1.19878 | 1.20064 |
| box TC (ppm/C) | 16.86 | 11.67 | 4.91 | 41.68 |

0 of 10 samples exceed the specification's 60 ppm/C with the gain trim alone.

| Sample | searched code | VREF after the search (V) | box TC (ppm/C) |
|---|---|---|---|
| 1 | 17 | 1.19958 | 22.50 |
| 2 | 15 | 1.19956 | 6.99 |
| 3 | 16 | 1.19879 | 15.20 |
| 4 | 15 | 1.19887 | 4.91 |
| 5 | 17 | 1.19935 | 21.71 |
| 6 | 20 | 1.20064 | 41.68 |
| 7 | 18 | 1.20005 | 27.69 |
| 8 | 16 | 1.19878 | 12.27 |
| 9 | 13 | 1.19891 | 10.12 |
| 10 | 13 | 1.19889 | 5.56 |
