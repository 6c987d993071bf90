# Crossings

Each block's shortest bench was run once at the crossings of the specification's ranges. The corners are defined in `benches/crossings.toml`. This file is written by `make crossings` (scripts/records.py), and every figure below comes from that run on revision de8e68b.

    signoff sim benches/crossings.toml core dac psrr core_loop buffer_loop startup --corner ss_cold_3v6,ff_hot_2v7,ss_hot_2v7,ff_cold_3v6,sf,fs,ss_fast_passives,ff_slow_passives -j 8 --out /work/rec_f/build/crossings/blocks
    signoff sim benches/crossings.toml recover slowramp --corner ss_cold,ff_hot_2v7 -j 8 --out /work/rec_f/build/crossings/stick

Not a sign-off. Schematic of buffer, brokaw_core, error_amp, startup, tc_trim and 1 more; runs in build/crossings/blocks/spec

## Rows at the crossings

row trim_step, met on the schematic: 2.529156 mV (at least 2, at most 3) at ss_hot_2v7; 8 values from 2.4865 to 2.5292
row trim_span, met on the schematic: 24.81848 mV (at least 0) at ss_hot_2v7; 8 values from 24.818 to 37.72
row dnl, met on the schematic: 0.06436044 LSB (at most 0.5) at ss_cold_3v6; 8 values from 0.064297 to 0.06436
row monotonic, met on the schematic: 2.335864 mV (at least 0) at ff_slow_passives; 8 values from 2.3359 to 2.376
row psrr, met on the schematic: 65.138 dB (at least 50) at ss_cold_3v6; 8 values from 65.138 to 83.917
row settle, met on the schematic: 19.712 us (at most 50) at ss_cold_3v6; 8 values from 12.97 to 19.712
row startup_off, met on the schematic: 1.35746e-31 nA (at most 100) at ss_cold_3v6; 8 values from 1.3575e-31 to 1.8583e-15
row vce_max, met on the schematic: 0.837866 V (at most 1.4) at ss_cold_3v6; 8 values from 0.69362 to 0.83787
row buffer_pm, met on the schematic: 79.14618 deg (at least 55) at ff_cold_3v6; 8 values from 79.146 to 82.65
row core_pm, met on the schematic: 74.44683 deg (at least 55) at ff_hot_2v7; 8 values from 74.447 to 95.654
row overshoot_fast_ramp, met on the schematic: 0.649634 mV (at most 12) at ff_cold_3v6; 8 values from 0 to 0.64963
row cascode_bias_margin, met on the schematic: 0.154508 V (at least 0.1) at ss_hot_2v7; 8 values from 0.15451 to 1.3675
row startup_recover, met on the schematic: 15.6573 us (at most 50) at ss_cold; 2 values from 5.426 to 15.657
row startup_slow, met on the schematic: 0 us (at most 50) at ss_cold; 2 values from 0 to 0
row overshoot_slow_ramp, met on the schematic: 2.12808 mV (at most 12) at ff_hot_2v7; 2 values from 2.0248 to 2.1281

## Figures

### core

| Figure | ss_cold_3v6 | ff_hot_2v7 | ss_hot_2v7 | ff_cold_3v6 | sf | fs | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|---|---|
| vcas_headroom_v | 1.478 | 0.5821 | 0.5051 | 1.572 | 1.17 | 1.226 | 1.11 | 1.277 |
| mpcas_margin_v | 1.331 | 0.2479 | 0.2192 | 1.404 | 0.9615 | 1.016 | 0.8778 | 1.084 |
| ea_pair_margin_v | 0.6894 | 0.6935 | 0.7776 | 0.6389 | 0.774 | 0.6707 | 0.6659 | 0.7628 |
| vce_q1_op_v | 0.7544 | 0.5798 | 0.5634 | 0.7604 | 0.6804 | 0.682 | 0.6986 | 0.67 |
| vce_q3_op_v | 0.815 | 0.6484 | 0.6509 | 0.813 | 0.7486 | 0.7487 | 0.7595 | 0.7403 |
| mpcas_margin_tc31_v | 1.296 | 0.1802 | 0.1545 | 1.367 | 0.9142 | 0.9684 | 0.8286 | 1.038 |
| divider_cold_na | 0.4008 | 0.8968 | 0.9529 | 0.5599 | 0.6064 | 0.6533 | 1.949 | 0.2297 |
| divider_hot_na | 3.433 | 3.713 | 4.784 | 3.081 | 3.604 | 3.729 | 13.54 | 0.4041 |
| bases_cold_na | 52.51 | 20.33 | 52.52 | 20.32 | 33.02 | 33.01 | 62.67 | 17.15 |
| bases_hot_na | 246.8 | 94.5 | 246.8 | 94.47 | 154.4 | 154.4 | 300.6 | 77.96 |
| vb_zero_tc_v | 1.033 | 1.02 | 1.033 | 1.02 | 1.024 | 1.024 | 1.036 | 1.018 |
| temp_zero_tc_c | 125 | -40 | 125 | -40 | 125 | 125 | 125 | -40 |
| vb_cold_v | 1.029 | 1.02 | 1.029 | 1.02 | 1.024 | 1.024 | 1.031 | 1.018 |
| vb_hot_v | 1.033 | 1.017 | 1.033 | 1.017 | 1.024 | 1.024 | 1.036 | 1.014 |
| vbe_q1_cold_v | 0.7465 | 0.7391 | 0.7465 | 0.7391 | 0.742 | 0.742 | 0.7499 | 0.7357 |
| vbe_q1_hot_v | 0.5237 | 0.511 | 0.5237 | 0.511 | 0.516 | 0.516 | 0.5299 | 0.5048 |
| vbe_q2_cold_v | 0.7041 | 0.6968 | 0.7042 | 0.6968 | 0.6997 | 0.6997 | 0.7076 | 0.6934 |
| vbe_q2_hot_v | 0.4494 | 0.4367 | 0.4494 | 0.4367 | 0.4417 | 0.4417 | 0.4556 | 0.4305 |
| beta_q1_cold | 657.3 | 2110 | 657.2 | 2110 | 1154 | 1155 | 664.3 | 2081 |
| beta_q1_hot | 243.1 | 792.3 | 243.1 | 792.5 | 430.4 | 430.4 | 244.6 | 785.8 |
| beta_q2_cold | 565.3 | 1712 | 565.2 | 1713 | 972.1 | 972.2 | 573.7 | 1672 |
| beta_q2_hot | 224.2 | 704.7 | 224.1 | 705.1 | 391.8 | 391.8 | 226.1 | 695.4 |

### dac

| Figure | ss_cold_3v6 | ff_hot_2v7 | ss_hot_2v7 | ff_cold_3v6 | sf | fs | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|---|---|
| step_mv | 2.517 | 2.489 | 2.529 | 2.496 | 2.505 | 2.505 | 2.529 | 2.487 |
| step_min_mv | 2.364 | 2.338 | 2.376 | 2.344 | 2.353 | 2.353 | 2.376 | 2.336 |
| dnl_max_lsb | 0.06436 | 0.06432 | 0.0643 | 0.06436 | 0.06435 | 0.06435 | 0.06431 | 0.06436 |
| span_margin_mv | 29.94 | 34.25 | 24.82 | 37.72 | 35.52 | 35.51 | 24.82 | 33.07 |

### psrr

| Figure | ss_cold_3v6 | ff_hot_2v7 | ss_hot_2v7 | ff_cold_3v6 | sf | fs | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|---|---|
| psrr_db | 65.14 | 83.92 | 69.17 | 75.57 | 71.36 | 72.02 | 76.98 | 68.06 |

### core_loop

| Figure | ss_cold_3v6 | ff_hot_2v7 | ss_hot_2v7 | ff_cold_3v6 | sf | fs | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|---|---|
| pm_deg | 95.65 | 74.45 | 90.76 | 86.7 | 91.72 | 91.02 | 84.39 | 94.5 |
| ugf_hz | 1.087e+06 | 1.095e+06 | 9.117e+05 | 1.117e+06 | 1.046e+06 | 1.065e+06 | 1.105e+06 | 1.056e+06 |

### buffer_loop

| Figure | ss_cold_3v6 | ff_hot_2v7 | ss_hot_2v7 | ff_cold_3v6 | sf | fs | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|---|---|
| pm_deg | 81.82 | 80.22 | 82.65 | 79.15 | 81 | 81.32 | 79.56 | 82.5 |
| ugf_hz | 1.218e+05 | 2.817e+05 | 1.513e+05 | 2.292e+05 | 1.789e+05 | 1.764e+05 | 2.384e+05 | 1.395e+05 |

### startup

| Figure | ss_cold_3v6 | ff_hot_2v7 | ss_hot_2v7 | ff_cold_3v6 | sf | fs | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|---|---|
| settle_us | 19.71 | 13.14 | 17.54 | 13.32 | 14.82 | 15.35 | 12.97 | 17.72 |
| overshoot_mv | 0 | 0.002204 | 0.004563 | 0.6496 | 0.004031 | 0 | 0.003831 | 0.002907 |
| kick_na | 1.357e-31 | 1.858e-15 | 2.271e-16 | 3.765e-30 | 3.614e-23 | 1.105e-22 | 1.403e-23 | 2.773e-22 |
| vce_max_v | 0.8379 | 0.6936 | 0.7143 | 0.8271 | 0.7633 | 0.7632 | 0.7711 | 0.7582 |

## Wrong states at the lowest supply

The recover and slowramp benches at ss, -40 C, 2.7 V (ss_cold) and ff, 125 C, 2.7 V (ff_hot_2v7). A figure is printed only when VREF ends within 1.2 mV of its operating point.

### recover

| Figure | ss_cold | ff_hot_2v7 |
|---|---|---|
| settle_us | 15.66 | 5.426 |

### slowramp

| Figure | ss_cold | ff_hot_2v7 |
|---|---|---|
| settle_us | 0 | 0 |
| overshoot_mv | 2.025 | 2.128 |
