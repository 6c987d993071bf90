# Mismatch record

The tc2 bench was run on 10 mismatch samples at tt with the fixed seeds of signoff. For each sample it searches the TC code against V_TC at gain code 16, searches the gain code at that TC code, and sweeps -40 to 125 C at both codes. The five-step tc bench, gain search alone with the TC code at 16, was run on 10 samples at ss and at ff, each at 27 C and its corner's supply. This file is written by `make mismatch` (scripts/records.py), and every figure below comes from those runs on revision 87c0ac4 with uncommitted changes.

    signoff sim signoff/heron_trim.toml tc2 --corner tt -j 4 --out /work/main/build/mismatch/two_trims --samples 10
    signoff sim signoff/heron_trim.toml tc --corner ss_cold,ff_hot -j 4 --out /work/main/build/mismatch/five_step --samples 10 --at temp=27

Not a sign-off. Schematic of brokaw_core, error_amp, startup, level_shift, buffer and 1 more; runs in build/mismatch/two_trims/spec

## After both trims, tt

| Figure | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|
| box TC (ppm/C) | 8.47 | 1.20 | 6.75 | 10.73 |
| VREF band (mV) | 1.764 | 0.766 | 0.773 | 2.814 |
| zero-slope temperature (C) | 43.8 | 8.2 | 30.4 | 58.4 |

The worst sample has a box TC of 10.73 ppm/C against the project's 15 ppm/C, and the widest band is 2.814 mV against 3.6 mV.

| Sample | TC code | gain code | box TC (ppm/C) | VREF band (mV) | zero-slope temperature (C) |
|---|---|---|---|---|---|
| 1 | 16 | 14 | 7.44 | 2.509 | 38.1 |
| 2 | 12 | 14 | 8.30 | 2.814 | 44.2 |
| 3 | 16 | 15 | 10.73 | 1.077 | 58.4 |
| 4 | 13 | 15 | 9.56 | 1.244 | 50.3 |
| 5 | 14 | 15 | 6.75 | 0.773 | 33.8 |
| 6 | 19 | 14 | 9.10 | 2.554 | 47.7 |
| 7 | 16 | 15 | 8.42 | 1.360 | 45.2 |
| 8 | 13 | 15 | 7.33 | 1.257 | 30.4 |
| 9 | 11 | 15 | 9.24 | 1.430 | 48.1 |
| 10 | 12 | 14 | 7.85 | 2.627 | 41.9 |

## Gain trim alone, ss_cold process and supply at 27 C

| Figure | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|
| VREF after the search (V) | 1.19995 | 0.00081 | 1.19882 | 1.20111 |
| box TC (ppm/C) | 33.04 | 13.65 | 9.28 | 53.95 |

0 of 10 samples exceed the specification's 60 ppm/C with the gain trim alone.

| Sample | searched code | VREF after the search (V) | box TC (ppm/C) |
|---|---|---|---|
| 1 | 12 | 1.20067 | 20.44 |
| 2 | 9 | 1.20099 | 45.24 |
| 3 | 12 | 1.19995 | 27.81 |
| 4 | 9 | 1.19898 | 42.71 |
| 5 | 10 | 1.19882 | 29.77 |
| 6 | 14 | 1.19955 | 9.28 |
| 7 | 12 | 1.19928 | 22.81 |
| 8 | 10 | 1.20028 | 33.91 |
| 9 | 8 | 1.19989 | 53.95 |
| 10 | 9 | 1.20111 | 44.47 |

## Gain trim alone, ff_hot process and supply at 27 C

| Figure | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|
| VREF after the search (V) | 1.20034 | 0.00069 | 1.19915 | 1.20125 |
| box TC (ppm/C) | 14.08 | 5.77 | 6.83 | 25.02 |

0 of 10 samples exceed the specification's 60 ppm/C with the gain trim alone.

| Sample | searched code | VREF after the search (V) | box TC (ppm/C) |
|---|---|---|---|
| 1 | 16 | 1.19958 | 13.62 |
| 2 | 13 | 1.20030 | 15.96 |
| 3 | 16 | 1.19915 | 8.67 |
| 4 | 14 | 1.20043 | 12.79 |
| 5 | 15 | 1.20042 | 6.83 |
| 6 | 19 | 1.20125 | 25.02 |
| 7 | 17 | 1.20108 | 11.42 |
| 8 | 14 | 1.19972 | 9.34 |
| 9 | 13 | 1.20109 | 21.95 |
| 10 | 13 | 1.20036 | 15.16 |
