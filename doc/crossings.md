# Crossings

Each block's shortest bench was run once at the crossings of the specification's ranges. The corners are defined in `benches/crossings.toml`. This file is written by `make crossings` (scripts/records.py), and every figure below comes from that run on revision 5dfeabc.

    signoff sim benches/crossings.toml core dac psrr core_loop buffer_loop startup --corner ss_cold_3v6,ff_hot_2v7,ss_hot_2v7,ff_cold_3v6,sf,fs,ss_fast_passives,ff_slow_passives -j 4 --out /work/main/build/crossings/blocks
    signoff sim benches/crossings.toml recover slowramp --corner ss_cold,ff_hot_2v7 -j 4 --out /work/main/build/crossings/stick

Not a sign-off. Schematic of buffer, brokaw_core, error_amp, startup, level_shift; runs in build/crossings/blocks/spec

## Rows at the crossings

row trim_step, met on the schematic: 2.572867 mV (at least 2, at most 3) at ss_hot_2v7; 8 values from 2.4837 to 2.5729
row trim_span, met on the schematic: 27.08294 mV (at least 0) at ss_fast_passives; 8 values from 27.083 to 38.465
row dnl, met on the schematic: 0.06424288 LSB (at most 0.5) at ff_cold_3v6; 8 values from 0.062714 to 0.064243
row monotonic, met on the schematic: 2.333793 mV (at least 0) at ff_slow_passives; 8 values from 2.3338 to 2.4208
row psrr, met on the schematic: 64.0062 dB (at least 50) at ss_cold_3v6; 8 values from 64.006 to 76.674
row settle, met on the schematic: 19.5809 us (at most 50) at ss_cold_3v6; 8 values from 11.83 to 19.581
row startup_off, met on the schematic: 6.93342e-32 nA (at most 100) at ss_cold_3v6; 8 values from 6.9334e-32 to 1.2441e-15
row vce_max, met on the schematic: 0.934079 V (at most 1.4) at ss_cold_3v6; 8 values from 0.79706 to 0.93408
row buffer_pm, met on the schematic: 80.15247 deg (at least 55) at ff_cold_3v6; 8 values from 80.152 to 83.519
row core_pm, met on the schematic: 78.55075 deg (at least 55) at ff_hot_2v7; 8 values from 78.551 to 103.42
row overshoot_fast_ramp, met on the schematic: 0.00379888 mV (at most 12) at ss_fast_passives; 8 values from 0 to 0.0037989
row startup_recover, met on the schematic: 15.9833 us (at most 50) at ss_cold; 2 values from 5.3714 to 15.983
row startup_slow, met on the schematic: 0 us (at most 50) at ss_cold; 2 values from 0 to 0
row overshoot_slow_ramp, met on the schematic: 0.727426 mV (at most 12) at ff_hot_2v7; 2 values from 0.42068 to 0.72743

## Figures

### core

| Figure | ss_cold_3v6 | ff_hot_2v7 | ss_hot_2v7 | ff_cold_3v6 | sf | fs | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|---|---|
| vcas_headroom_v | 1.352 | 0.3917 | 0.3164 | 1.448 | 1.014 | 1.071 | 0.9547 | 1.123 |
| mpcas_margin_v | 1.204 | 0.05403 | 0.02857 | 1.277 | 0.8034 | 0.8583 | 0.7187 | 0.9274 |
| ea_pair_margin_v | 0.7673 | 1.008 | 1.033 | 0.7475 | 0.9271 | 0.8275 | 0.8508 | 0.8976 |
| vce_q1_op_v | 0.831 | 0.6976 | 0.6809 | 0.836 | 0.7769 | 0.7784 | 0.794 | 0.7673 |
| vce_q3_op_v | 0.9041 | 0.7889 | 0.7924 | 0.9005 | 0.8615 | 0.8615 | 0.8706 | 0.8543 |
| vb_zero_tc_v | 1.044 | 1.035 | 1.044 | 1.035 | 1.038 | 1.038 | 1.05 | 1.031 |
| temp_zero_tc_c | 50 | -25 | 50 | -25 | 5 | 5 | 125 | -40 |
| vb_cold_v | 1.042 | 1.035 | 1.042 | 1.035 | 1.038 | 1.038 | 1.046 | 1.031 |
| vb_hot_v | 1.044 | 1.031 | 1.044 | 1.031 | 1.036 | 1.036 | 1.05 | 1.025 |
| vbe_q1_cold_v | 0.7323 | 0.7249 | 0.7323 | 0.7249 | 0.7279 | 0.7279 | 0.7357 | 0.7215 |
| vbe_q1_hot_v | 0.499 | 0.4862 | 0.499 | 0.4862 | 0.4912 | 0.4912 | 0.5051 | 0.4801 |
| vbe_q2_cold_v | 0.6901 | 0.6827 | 0.6901 | 0.6827 | 0.6856 | 0.6856 | 0.6935 | 0.6793 |
| vbe_q2_hot_v | 0.4247 | 0.412 | 0.4247 | 0.412 | 0.417 | 0.417 | 0.4308 | 0.4058 |
| beta_q1_cold | 628.9 | 1995 | 628.8 | 1996 | 1100 | 1100 | 636.1 | 1964 |
| beta_q1_hot | 237.6 | 767.7 | 237.5 | 768 | 419.3 | 419.3 | 239.1 | 760.7 |
| beta_q2_cold | 531.5 | 1559 | 531.2 | 1561 | 903 | 903.1 | 540.7 | 1515 |
| beta_q2_hot | 217.5 | 674.5 | 217.4 | 675.5 | 378.3 | 378.3 | 219.5 | 665.2 |

### dac

| Figure | ss_cold_3v6 | ff_hot_2v7 | ss_hot_2v7 | ff_cold_3v6 | sf | fs | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|---|---|
| step_mv | 2.517 | 2.498 | 2.573 | 2.49 | 2.511 | 2.511 | 2.55 | 2.484 |
| step_min_mv | 2.365 | 2.348 | 2.421 | 2.339 | 2.36 | 2.36 | 2.397 | 2.334 |
| dnl_max_lsb | 0.06401 | 0.06379 | 0.06271 | 0.06424 | 0.0639 | 0.0639 | 0.06356 | 0.0641 |
| span_margin_mv | 35.07 | 30.57 | 29.9 | 33.35 | 38.47 | 38.46 | 27.08 | 27.91 |

### psrr

| Figure | ss_cold_3v6 | ff_hot_2v7 | ss_hot_2v7 | ff_cold_3v6 | sf | fs | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|---|---|
| psrr_db | 64.01 | 76.67 | 65.94 | 72.99 | 69.52 | 69.98 | 74.03 | 66.53 |

### core_loop

| Figure | ss_cold_3v6 | ff_hot_2v7 | ss_hot_2v7 | ff_cold_3v6 | sf | fs | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|---|---|
| pm_deg | 103.4 | 78.55 | 92.85 | 89.11 | 92.65 | 92.32 | 82.68 | 100.2 |
| ugf_hz | 5.309e+05 | 1.03e+06 | 6.212e+05 | 8.617e+05 | 7.164e+05 | 7.187e+05 | 9.05e+05 | 5.944e+05 |

### buffer_loop

| Figure | ss_cold_3v6 | ff_hot_2v7 | ss_hot_2v7 | ff_cold_3v6 | sf | fs | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|---|---|
| pm_deg | 82.66 | 81.27 | 83.52 | 80.15 | 81.93 | 82.24 | 80.57 | 83.36 |
| ugf_hz | 1.267e+05 | 2.906e+05 | 1.551e+05 | 2.392e+05 | 1.851e+05 | 1.825e+05 | 2.472e+05 | 1.441e+05 |

### startup

| Figure | ss_cold_3v6 | ff_hot_2v7 | ss_hot_2v7 | ff_cold_3v6 | sf | fs | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|---|---|
| settle_us | 19.58 | 11.83 | 16.23 | 13.5 | 14.6 | 14.82 | 12.46 | 17.46 |
| overshoot_mv | 0.0001272 | 0.0007886 | 0 | 0.002459 | 0 | 0.0009824 | 0.003799 | 0 |
| kick_na | 6.933e-32 | 1.244e-15 | 1.663e-16 | 1.816e-30 | 2.087e-23 | 6.386e-23 | 7.816e-24 | 1.652e-22 |
| vce_max_v | 0.9341 | 0.7971 | 0.8012 | 0.9175 | 0.8799 | 0.88 | 0.8847 | 0.8777 |

## Wrong states at the lowest supply

The recover and slowramp benches at ss, -40 C, 2.7 V (ss_cold) and ff, 125 C, 2.7 V (ff_hot_2v7). A figure is printed only when VREF ends within 1.2 mV of its operating point.

### recover

| Figure | ss_cold | ff_hot_2v7 |
|---|---|---|
| settle_us | 15.98 | 5.371 |

### slowramp

| Figure | ss_cold | ff_hot_2v7 |
|---|---|---|
| settle_us | 0 | 0 |
| overshoot_mv | 0.4207 | 0.7274 |
