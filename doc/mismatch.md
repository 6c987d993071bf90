# Mismatch record

The tc2 bench was run on 30 mismatch samples at tt with the fixed seeds of signoff. For each sample it searches the TC code against V_TC at gain code 16, searches the gain code at that TC code, and sweeps -40 to 125 C at both codes. The five-step tc bench, gain search alone with the TC code at 16, was run on 10 samples at ss and at ff, each at 27 C and its corner's supply. This file is written by `make mismatch` (scripts/records.py), and every figure below comes from those runs on revision de8e68b with uncommitted changes.

    signoff sim signoff/heron_trim.toml tc2 --corner tt -j 8 --out /work/rec_f/build/mismatch/two_trims --samples 30
    signoff sim signoff/heron_trim.toml tc --corner ss_cold,ff_hot -j 8 --out /work/rec_f/build/mismatch/five_step --samples 10 --at temp=27

Not a sign-off. Schematic of brokaw_core, error_amp, startup, level_shift, buffer and 1 more; runs in build/mismatch/two_trims/spec

## After both trims, tt

| Figure | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|
| box TC (ppm/C) | 2.37 | 1.63 | 0.45 | 6.67 |
| VREF band (mV) | 0.893 | 0.490 | 0.191 | 1.942 |
| zero-slope temperature (C) | 78.2 | 72.9 | -40.0 | 125.0 |

The worst sample has a box TC of 6.67 ppm/C against the project's 15 ppm/C, and the widest band is 1.942 mV against 3.6 mV.

| Sample | TC code | gain code | box TC (ppm/C) | VREF band (mV) | zero-slope temperature (C) |
|---|---|---|---|---|---|
| 1 | 17 | 15 | 2.15 | 1.236 | 125.0 |
| 2 | 14 | 14 | 0.85 | 1.018 | -27.9 |
| 3 | 16 | 15 | 3.21 | 1.582 | 125.0 |
| 4 | 14 | 14 | 1.63 | 1.096 | 125.0 |
| 5 | 17 | 15 | 2.63 | 1.359 | 125.0 |
| 6 | 20 | 14 | 2.32 | 1.242 | 125.0 |
| 7 | 17 | 15 | 1.52 | 0.282 | -40.0 |
| 8 | 15 | 15 | 1.43 | 0.474 | 125.0 |
| 9 | 12 | 14 | 4.44 | 1.468 | 125.0 |
| 10 | 12 | 15 | 1.32 | 0.630 | -26.6 |
| 11 | 16 | 15 | 0.45 | 0.191 | 125.0 |
| 12 | 17 | 15 | 2.62 | 1.053 | 125.0 |
| 13 | 17 | 15 | 3.10 | 0.646 | -40.0 |
| 14 | 20 | 15 | 1.48 | 0.463 | 125.0 |
| 15 | 21 | 15 | 3.67 | 0.647 | -40.0 |
| 16 | 16 | 14 | 0.97 | 1.371 | -18.0 |
| 17 | 14 | 15 | 3.37 | 0.660 | 125.0 |
| 18 | 12 | 14 | 2.59 | 1.327 | 125.0 |
| 19 | 16 | 15 | 5.03 | 0.548 | 125.0 |
| 20 | 16 | 14 | 6.67 | 1.377 | 125.0 |
| 21 | 18 | 15 | 0.91 | 0.305 | 125.0 |
| 22 | 16 | 15 | 5.99 | 1.942 | 125.0 |
| 23 | 14 | 15 | 0.87 | 0.489 | -22.8 |
| 24 | 22 | 15 | 0.47 | 0.414 | 125.0 |
| 25 | 17 | 15 | 1.07 | 0.395 | -29.2 |
| 26 | 13 | 15 | 1.87 | 0.269 | -35.8 |
| 27 | 17 | 14 | 3.84 | 1.348 | 125.0 |
| 28 | 15 | 15 | 0.65 | 0.402 | 125.0 |
| 29 | 18 | 15 | 3.25 | 1.569 | 125.0 |
| 30 | 14 | 14 | 0.78 | 0.988 | 125.0 |

## Gain trim alone, ss_cold process and supply at 27 C

| Figure | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|
| VREF after the search (V) | 1.20042 | 0.00088 | 1.19886 | 1.20121 |
| box TC (ppm/C) | 29.40 | 14.57 | 3.24 | 51.94 |

0 of 10 samples exceed the specification's 60 ppm/C with the gain trim alone.

| Sample | searched code | VREF after the search (V) | box TC (ppm/C) |
|---|---|---|---|
| 1 | 12 | 1.19923 | 19.73 |
| 2 | 10 | 1.20091 | 36.67 |
| 3 | 12 | 1.20113 | 26.50 |
| 4 | 10 | 1.20063 | 38.03 |
| 5 | 12 | 1.19886 | 19.86 |
| 6 | 15 | 1.20121 | 3.24 |
| 7 | 13 | 1.20111 | 18.95 |
| 8 | 11 | 1.20034 | 33.05 |
| 9 | 8 | 1.19963 | 51.94 |
| 10 | 9 | 1.20116 | 46.03 |

## Gain trim alone, ff_hot process and supply at 27 C

| Figure | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|
| VREF after the search (V) | 1.20017 | 0.00077 | 1.19885 | 1.20121 |
| box TC (ppm/C) | 16.66 | 11.39 | 5.08 | 41.07 |

0 of 10 samples exceed the specification's 60 ppm/C with the gain trim alone.

| Sample | searched code | VREF after the search (V) | box TC (ppm/C) |
|---|---|---|---|
| 1 | 18 | 1.20098 | 22.21 |
| 2 | 15 | 1.19988 | 7.61 |
| 3 | 17 | 1.20078 | 14.76 |
| 4 | 15 | 1.19996 | 5.08 |
| 5 | 18 | 1.20121 | 21.32 |
| 6 | 20 | 1.20042 | 41.07 |
| 7 | 18 | 1.20003 | 26.96 |
| 8 | 16 | 1.19908 | 12.13 |
| 9 | 13 | 1.19885 | 10.34 |
| 10 | 14 | 1.20057 | 5.12 |
