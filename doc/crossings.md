# Crossings

Each block's shortest bench was run once at the crossings of the specification's ranges. The corners are defined in `benches/crossings.toml`. This file is written by `make crossings` (scripts/records.py), and every figure below comes from that run on revision 960f4ae.

    signoff sim benches/crossings.toml core dac psrr core_loop buffer_loop startup --corner ss_cold_3v6,ff_hot_2v7,ss_hot_2v7,ff_cold_3v6,sf,fs,ss_fast_passives,ff_slow_passives -j 3 --out /work/main/build/crossings/blocks
    signoff sim benches/crossings.toml recover slowramp --corner ss_cold,ff_hot_2v7 -j 3 --out /work/main/build/crossings/stick

Not a sign-off. Schematic of buffer, brokaw_core, error_amp, startup, level_shift; runs in build/crossings/blocks/spec

## Rows at the crossings

row trim_step, met on the schematic: 2.607814 mV (at least 2, at most 3) at ss_hot_2v7; 8 values from 2.4803 to 2.6078
row trim_span, met on the schematic: 23.12779 mV (at least 0) at ff_slow_passives; 8 values from 23.128 to 38.351
row dnl, met on the schematic: 0.06415644 LSB (at most 0.5) at ff_cold_3v6; 8 values from 0.061491 to 0.064156
row monotonic, met on the schematic: 2.331094 mV (at least 0) at ff_slow_passives; 8 values from 2.3311 to 2.4567
row psrr, met on the schematic: 64.5138 dB (at least 50) at ss_hot_2v7; 8 values from 64.514 to 75.603
row settle, met on the schematic: 19.6629 us (at most 50) at ss_cold_3v6; 8 values from 11.876 to 19.663
row startup_off, met on the schematic: 8.27945e-32 nA (at most 100) at ss_cold_3v6; 8 values from 8.2794e-32 to 1.5071e-15
row vce_max, met on the schematic: 0.933129 V (at most 1.4) at ss_cold_3v6; 8 values from 0.79579 to 0.93313
row buffer_pm, met on the schematic: 80.12644 deg (at least 55) at ff_cold_3v6; 8 values from 80.126 to 83.48
row core_pm, met on the schematic: 82.94576 deg (at least 55) at ff_hot_2v7; 8 values from 82.946 to 108.09
row overshoot_fast_ramp, met on the schematic: 0.00292367 mV (at most 12) at ff_slow_passives; 8 values from 0 to 0.0029237
row startup_recover, met on the schematic: 16.0586 us (at most 50) at ss_cold; 2 values from 5.4035 to 16.059
row startup_slow, met on the schematic: 0 us (at most 50) at ss_cold; 2 values from 0 to 0
row overshoot_slow_ramp, met on the schematic: 1.41585 mV (at most 12) at ff_hot_2v7; 2 values from 0.39047 to 1.4159

## Figures

### core

| Figure | ss_cold_3v6 | ff_hot_2v7 | ss_hot_2v7 | ff_cold_3v6 | sf | fs | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|---|---|
| vcas_headroom_v | 1.359 | 0.4035 | 0.3276 | 1.455 | 1.023 | 1.08 | 0.9637 | 1.132 |
| mpcas_margin_v | 1.212 | 0.06748 | 0.04097 | 1.284 | 0.8131 | 0.8679 | 0.7286 | 0.9369 |
| ea_pair_margin_v | 0.7676 | 1.008 | 1.032 | 0.748 | 0.9276 | 0.828 | 0.8513 | 0.8981 |
| vce_q1_op_v | 0.8432 | 0.7197 | 0.7038 | 0.8481 | 0.7927 | 0.7942 | 0.8097 | 0.783 |
| vce_q3_op_v | 0.9024 | 0.7868 | 0.7907 | 0.8987 | 0.8592 | 0.8592 | 0.8684 | 0.852 |
| vb_zero_tc_v | 1.039 | 1.031 | 1.039 | 1.031 | 1.034 | 1.034 | 1.044 | 1.028 |
| temp_zero_tc_c | 10 | -40 | 10 | -40 | -30 | -30 | 45 | -40 |
| vb_cold_v | 1.039 | 1.031 | 1.039 | 1.031 | 1.034 | 1.034 | 1.042 | 1.028 |
| vb_hot_v | 1.037 | 1.024 | 1.037 | 1.024 | 1.029 | 1.029 | 1.043 | 1.018 |
| vbe_q1_cold_v | 0.7464 | 0.739 | 0.7464 | 0.739 | 0.7419 | 0.7419 | 0.7498 | 0.7356 |
| vbe_q1_hot_v | 0.5236 | 0.5109 | 0.5236 | 0.5108 | 0.5158 | 0.5158 | 0.5298 | 0.5047 |
| vbe_q2_cold_v | 0.7041 | 0.6967 | 0.7041 | 0.6967 | 0.6996 | 0.6996 | 0.7075 | 0.6933 |
| vbe_q2_hot_v | 0.4493 | 0.4366 | 0.4493 | 0.4366 | 0.4416 | 0.4416 | 0.4555 | 0.4304 |
| beta_q1_cold | 657.8 | 2114 | 657.7 | 2114 | 1156 | 1156 | 664.7 | 2085 |
| beta_q1_hot | 243.4 | 793.6 | 243.3 | 793.9 | 430.9 | 430.9 | 244.8 | 787.3 |
| beta_q2_cold | 566.9 | 1724 | 566.7 | 1725 | 976.2 | 976.3 | 575.1 | 1685 |
| beta_q2_hot | 224.7 | 708.6 | 224.6 | 709.4 | 393.2 | 393.2 | 226.6 | 699.7 |

### dac

| Figure | ss_cold_3v6 | ff_hot_2v7 | ss_hot_2v7 | ff_cold_3v6 | sf | fs | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|---|---|
| step_mv | 2.519 | 2.498 | 2.608 | 2.485 | 2.514 | 2.514 | 2.563 | 2.48 |
| step_min_mv | 2.368 | 2.348 | 2.457 | 2.335 | 2.364 | 2.364 | 2.411 | 2.331 |
| dnl_max_lsb | 0.06374 | 0.0634 | 0.06149 | 0.06416 | 0.06355 | 0.06355 | 0.06297 | 0.0639 |
| span_margin_mv | 38.35 | 24.16 | 34.22 | 29.46 | 34.27 | 34.26 | 30.73 | 23.13 |

### psrr

| Figure | ss_cold_3v6 | ff_hot_2v7 | ss_hot_2v7 | ff_cold_3v6 | sf | fs | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|---|---|
| psrr_db | 64.59 | 75.6 | 64.51 | 73.9 | 70.21 | 70.71 | 74.55 | 67.2 |

### core_loop

| Figure | ss_cold_3v6 | ff_hot_2v7 | ss_hot_2v7 | ff_cold_3v6 | sf | fs | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|---|---|
| pm_deg | 108.1 | 82.95 | 96.7 | 93.88 | 97.54 | 97.2 | 88.52 | 104.5 |
| ugf_hz | 5.734e+05 | 1.094e+06 | 6.604e+05 | 9.209e+05 | 7.665e+05 | 7.687e+05 | 9.649e+05 | 6.386e+05 |

### buffer_loop

| Figure | ss_cold_3v6 | ff_hot_2v7 | ss_hot_2v7 | ff_cold_3v6 | sf | fs | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|---|---|
| pm_deg | 82.64 | 81.23 | 83.48 | 80.13 | 81.9 | 82.21 | 80.54 | 83.33 |
| ugf_hz | 1.255e+05 | 2.878e+05 | 1.535e+05 | 2.371e+05 | 1.834e+05 | 1.809e+05 | 2.45e+05 | 1.427e+05 |

### startup

| Figure | ss_cold_3v6 | ff_hot_2v7 | ss_hot_2v7 | ff_cold_3v6 | sf | fs | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|---|---|
| settle_us | 19.66 | 11.88 | 16.33 | 13.55 | 14.66 | 14.89 | 12.51 | 17.53 |
| overshoot_mv | 0 | 0.00286 | 0 | 0.0004907 | 0 | 0 | 0 | 0.002924 |
| kick_na | 8.279e-32 | 1.507e-15 | 2.017e-16 | 2.169e-30 | 2.493e-23 | 7.626e-23 | 9.321e-24 | 1.976e-22 |
| vce_max_v | 0.9331 | 0.7958 | 0.8025 | 0.9164 | 0.8783 | 0.8783 | 0.883 | 0.8761 |

## Wrong states at the lowest supply

The recover and slowramp benches at ss, -40 C, 2.7 V (ss_cold) and ff, 125 C, 2.7 V (ff_hot_2v7). A figure is printed only when VREF ends within 1.2 mV of its operating point.

### recover

| Figure | ss_cold | ff_hot_2v7 |
|---|---|---|
| settle_us | 16.06 | 5.404 |

### slowramp

| Figure | ss_cold | ff_hot_2v7 |
|---|---|---|
| settle_us | 0 | 0 |
| overshoot_mv | 0.3905 | 1.416 |
