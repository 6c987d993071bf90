# Crossings

Each block's shortest bench was run once at the crossings of the specification's ranges. The corners are defined in `benches/crossings.toml`. This file is written by `make crossings` (scripts/records.py), and every figure below comes from that run on revision 87c0ac4.

    signoff sim benches/crossings.toml core dac psrr core_loop buffer_loop startup --corner ss_cold_3v6,ff_hot_2v7,ss_hot_2v7,ff_cold_3v6,sf,fs,ss_fast_passives,ff_slow_passives -j 4 --out /work/main/build/crossings/blocks
    signoff sim benches/crossings.toml recover slowramp --corner ss_cold,ff_hot_2v7 -j 4 --out /work/main/build/crossings/stick

Not a sign-off. Schematic of buffer, brokaw_core, error_amp, startup, tc_trim and 1 more; runs in build/crossings/blocks/spec

## Rows at the crossings

row trim_step, met on the schematic: 2.534783 mV (at least 2, at most 3) at ss_fast_passives; 8 values from 2.4884 to 2.5348
row trim_span, met on the schematic: 22.15166 mV (at least 0) at ss_fast_passives; 8 values from 22.152 to 38.488
row dnl, met on the schematic: 0.0643677 LSB (at most 0.5) at ss_cold_3v6; 8 values from 0.064308 to 0.064368
row monotonic, met on the schematic: 2.337601 mV (at least 0) at ff_slow_passives; 8 values from 2.3376 to 2.3813
row psrr, met on the schematic: 64.3878 dB (at least 50) at ss_cold_3v6; 8 values from 64.388 to 80.669
row settle, met on the schematic: 19.0117 us (at most 50) at ss_cold_3v6; 8 values from 12.356 to 19.012
row startup_off, met on the schematic: 5.48616e-32 nA (at most 100) at ss_cold_3v6; 8 values from 5.4862e-32 to 9.9719e-16
row vce_max, met on the schematic: 0.850683 V (at most 1.4) at ss_cold_3v6; 8 values from 0.68339 to 0.85068
row buffer_pm, met on the schematic: 79.2967 deg (at least 55) at ff_cold_3v6; 8 values from 79.297 to 82.78
row core_pm, met on the schematic: 66.33345 deg (at least 55) at ff_hot_2v7; 8 values from 66.333 to 93.536
row overshoot_fast_ramp, met on the schematic: 0.538141 mV (at most 12) at ff_cold_3v6; 8 values from 0 to 0.53814
row cascode_bias_margin, met on the schematic: 0.120305 V (at least 0.1) at ss_hot_2v7; 8 values from 0.1203 to 1.3309
row startup_recover, met on the schematic: 14.772 us (at most 50) at ss_cold; 2 values from 5.1531 to 14.772
row startup_slow, met on the schematic: 0 us (at most 50) at ss_cold; 2 values from 0 to 0
row overshoot_slow_ramp, met on the schematic: 1.22566 mV (at most 12) at ss_cold; 2 values from 0.60727 to 1.2257

## Figures

### core

| Figure | ss_cold_3v6 | ff_hot_2v7 | ss_hot_2v7 | ff_cold_3v6 | sf | fs | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|---|---|
| vcas_headroom_v | 1.449 | 0.547 | 0.4757 | 1.541 | 1.137 | 1.194 | 1.076 | 1.247 |
| mpcas_margin_v | 1.3 | 0.2075 | 0.1865 | 1.369 | 0.9254 | 0.9796 | 0.8383 | 1.05 |
| ea_pair_margin_v | 0.6847 | 0.6849 | 0.7719 | 0.6326 | 0.7678 | 0.6644 | 0.658 | 0.7577 |
| vce_q1_op_v | 0.7601 | 0.5869 | 0.5688 | 0.7671 | 0.6872 | 0.6886 | 0.7061 | 0.6761 |
| vce_q3_op_v | 0.8191 | 0.6527 | 0.6545 | 0.8173 | 0.7532 | 0.7532 | 0.7642 | 0.7447 |
| mpcas_margin_tc31_v | 1.263 | 0.138 | 0.1203 | 1.331 | 0.876 | 0.9305 | 0.787 | 1.002 |
| divider_cold_na | -1.316 | 0.3161 | -0.7348 | -0.03894 | -0.4126 | -0.3789 | 0.0634 | -0.3033 |
| divider_hot_na | -3.813 | 1.278 | -2.501 | 0.6246 | -0.6854 | -0.6036 | 5.567 | -1.82 |
| bases_cold_na | 51.34 | 19.92 | 51.35 | 19.91 | 32.31 | 32.31 | 61.4 | 16.78 |
| bases_hot_na | 241.3 | 92.64 | 241.3 | 92.61 | 151.1 | 151.1 | 294.6 | 76.24 |
| vb_zero_tc_v | 1.051 | 1.04 | 1.051 | 1.04 | 1.044 | 1.044 | 1.058 | 1.036 |
| temp_zero_tc_c | 125 | 20 | 125 | 20 | 50 | 50 | 125 | -15 |
| vb_cold_v | 1.047 | 1.039 | 1.047 | 1.039 | 1.042 | 1.042 | 1.05 | 1.036 |
| vb_hot_v | 1.051 | 1.039 | 1.051 | 1.039 | 1.044 | 1.044 | 1.058 | 1.032 |
| vbe_q1_cold_v | 0.7465 | 0.7391 | 0.7465 | 0.7391 | 0.742 | 0.742 | 0.7499 | 0.7357 |
| vbe_q1_hot_v | 0.5238 | 0.511 | 0.5238 | 0.511 | 0.516 | 0.516 | 0.5299 | 0.5049 |
| vbe_q2_cold_v | 0.7041 | 0.6968 | 0.7041 | 0.6968 | 0.6997 | 0.6997 | 0.7076 | 0.6934 |
| vbe_q2_hot_v | 0.4494 | 0.4367 | 0.4494 | 0.4367 | 0.4417 | 0.4417 | 0.4556 | 0.4305 |
| beta_q1_cold | 657.3 | 2110 | 657.3 | 2110 | 1155 | 1155 | 664.3 | 2081 |
| beta_q1_hot | 243.1 | 792.4 | 243.1 | 792.6 | 430.4 | 430.5 | 244.6 | 785.9 |
| beta_q2_cold | 565.4 | 1713 | 565.3 | 1714 | 972.4 | 972.4 | 573.8 | 1673 |
| beta_q2_hot | 224.2 | 704.9 | 224.2 | 705.3 | 391.8 | 391.8 | 226.1 | 695.6 |

### dac

| Figure | ss_cold_3v6 | ff_hot_2v7 | ss_hot_2v7 | ff_cold_3v6 | sf | fs | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|---|---|
| step_mv | 2.515 | 2.496 | 2.527 | 2.497 | 2.509 | 2.509 | 2.535 | 2.488 |
| step_min_mv | 2.362 | 2.345 | 2.374 | 2.346 | 2.357 | 2.357 | 2.381 | 2.338 |
| dnl_max_lsb | 0.06437 | 0.06432 | 0.06431 | 0.06436 | 0.06435 | 0.06435 | 0.06432 | 0.06436 |
| span_margin_mv | 30.73 | 37.74 | 25.47 | 38.49 | 33.82 | 33.81 | 22.15 | 34.02 |

### psrr

| Figure | ss_cold_3v6 | ff_hot_2v7 | ss_hot_2v7 | ff_cold_3v6 | sf | fs | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|---|---|
| psrr_db | 64.39 | 80.67 | 68.49 | 73.57 | 70.1 | 70.62 | 74.91 | 67.07 |

### core_loop

| Figure | ss_cold_3v6 | ff_hot_2v7 | ss_hot_2v7 | ff_cold_3v6 | sf | fs | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|---|---|
| pm_deg | 93.54 | 66.33 | 85.02 | 81.52 | 86.44 | 85.78 | 76.8 | 90.95 |
| ugf_hz | 9.165e+05 | 1.007e+06 | 7.801e+05 | 1.034e+06 | 9.381e+05 | 9.41e+05 | 9.871e+05 | 9.346e+05 |

### buffer_loop

| Figure | ss_cold_3v6 | ff_hot_2v7 | ss_hot_2v7 | ff_cold_3v6 | sf | fs | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|---|---|
| pm_deg | 81.94 | 80.4 | 82.78 | 79.3 | 81.14 | 81.46 | 79.72 | 82.64 |
| ugf_hz | 1.28e+05 | 2.93e+05 | 1.566e+05 | 2.414e+05 | 1.869e+05 | 1.843e+05 | 2.495e+05 | 1.455e+05 |

### startup

| Figure | ss_cold_3v6 | ff_hot_2v7 | ss_hot_2v7 | ff_cold_3v6 | sf | fs | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|---|---|
| settle_us | 19.01 | 12.36 | 15.95 | 13 | 14.51 | 14.83 | 12.75 | 17.15 |
| overshoot_mv | 0.004401 | 0 | 0.001977 | 0.5381 | 0 | 5.58e-06 | 0 | 0 |
| kick_na | 5.486e-32 | 9.972e-16 | 1.338e-16 | 1.437e-30 | 1.657e-23 | 5.068e-23 | 6.186e-24 | 1.314e-22 |
| vce_max_v | 0.8507 | 0.6834 | 0.7108 | 0.8311 | 0.7677 | 0.7677 | 0.7758 | 0.7623 |

## Wrong states at the lowest supply

The recover and slowramp benches at ss, -40 C, 2.7 V (ss_cold) and ff, 125 C, 2.7 V (ff_hot_2v7). A figure is printed only when VREF ends within 1.2 mV of its operating point.

### recover

| Figure | ss_cold | ff_hot_2v7 |
|---|---|---|
| settle_us | 14.77 | 5.153 |

### slowramp

| Figure | ss_cold | ff_hot_2v7 |
|---|---|---|
| settle_us | 0 | 0 |
| overshoot_mv | 1.226 | 0.6073 |
