# Crossings

The three locked corners put slow transistors with high passives at the low supply and cold, and fast transistors with low passives at the high supply and hot. The crossings below take the other combinations that the ranges allow. `make crossings` runs each block's shortest bench (balun_ac, tank_ac, buf_ac, quad_tail) and the whole mixer (conv, three frequencies and the input loop rows) at each of them, through bench/crossings.toml, outside CI. It writes build/crossings/table.md with okemix/crossings.py from the values that each `signoff sim` run leaves.

| Crossing | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|:--|:--|--:|--:|:--|
| ff_hot_lowv | ff | 1.08 | 70 | low |
| ss_lowrc_cold | ss | 1.08 | 0 | low |
| ss_lowrc_hot | ss | 1.08 | 70 | low |
| ff_highrc_cold | ff | 1.32 | 0 | high |
| ff_highrc_hot | ff | 1.32 | 70 | high |
| ff_highrc_hot_lowv | ff | 1.08 | 70 | high |
| ss_hot | ss | 1.08 | 70 | high |

Each figure is the worst of the row's runs at that crossing (the band, and the loop at plus and minus 0.2 nH where the row has them). Missed rows are in bold.

## Run 1: schematic, before the buffer change

Every cell from its schematic, Cser at 1.5 pF, the buffer sinks at 22 fingers. The follower missed buffer_gain and buffer_gm when slow transistors were hot, at ss_hot and ss_lowrc_hot. Every other row was met at every crossing. The sinks went to 26 fingers (doc/failures.md), and signoff/okemix_crossings.toml keeps both crossings as rows on buf_ac in CI, which read -2.48 dB and 13.8 mS there after the change.

| Row | ff_highrc_cold | ff_highrc_hot | ff_highrc_hot_lowv | ff_hot_lowv | ss_hot | ss_lowrc_cold | ss_lowrc_hot |
|:--|--:|--:|--:|--:|--:|--:|--:|
| tnet_amp | 1.354 | 1.354 | 1.354 | 1.238 | 1.354 | 1.238 | 1.238 |
| tnet_phase | 4.66 | 4.66 | 4.66 | 14.27 | 4.66 | 14.27 | 14.27 |
| tnet_s11 | -13.42 | -13.42 | -13.42 | -18.67 | -13.42 | -18.67 | -18.67 |
| tnet_amp_ct_strap | 0.9646 | 0.9646 | 0.9646 | 1.023 | 0.9646 | 1.023 | 1.023 |
| tnet_phase_ct_strap | 14.41 | 14.41 | 14.41 | 11.69 | 14.41 | 11.69 | 11.69 |
| tnet_amp_cb_strap | 1.478 | 1.478 | 1.478 | 1.385 | 1.478 | 1.385 | 1.385 |
| tnet_phase_cb_strap | 5.367 | 5.367 | 5.367 | 13.91 | 5.367 | 13.91 | 13.91 |
| tnet_amp_coupling | 1.614 | 1.614 | 1.614 | 1.508 | 1.614 | 1.508 | 1.508 |
| tnet_phase_coupling | 6.392 | 6.392 | 6.392 | 14.36 | 6.392 | 14.36 | 14.36 |
| buffer_gain | -1.897 | -2.059 | -2.307 | -2.307 | **-2.516** | -2.324 | **-2.516** |
| buffer_gm | 17.33 | 15.23 | 13.93 | 13.93 | **13** | 14.76 | **13** |
| buffer_gm_gds | 33.38 | 31.66 | 35.08 | 35.08 | 47.71 | 51 | 47.71 |
| function | 18.33 | 22.25 | 23.28 | 17.43 | 25.38 | 17.73 | 19.51 |
| cg_lin | 8.166 | 5.598 | 5.57 | 3.857 | 5.711 | 5.518 | 3.895 |
| gain_step | 5.059 | 5.156 | 5.213 | 5.725 | 5.767 | 6.002 | 6.229 |
| balun_amp | 1.241 | 1.216 | 1.229 | 1.081 | 1.269 | 1.161 | 1.15 |
| balun_phase | 4.483 | 4.638 | 4.689 | 11.9 | 4.811 | 12.36 | 11.9 |
| s11 | -13.95 | -13.65 | -13.42 | -19.78 | -13.02 | -21.89 | -21.97 |
| s11_loop | -10.85 | -10.68 | -10.52 | -14.34 | -10.23 | -16 | -15.43 |
| cg_lin_loop | 8.162 | 5.595 | 5.566 | 3.849 | 5.708 | 5.512 | 3.891 |
| gain_step_margin | 5.059 | 5.156 | 5.213 | 5.725 | 5.767 | 6.002 | 6.229 |
| pair_current | 0.4676 | 0.7855 | 0.7297 | 0.7855 | 0.747 | 0.6539 | 0.798 |
| tail_headroom_a | 0.371 | 0.3531 | 0.136 | 0.1301 | 0.06798 | 0.05899 | 0.06267 |
| tail_headroom_b | 0.3905 | 0.3686 | 0.1511 | 0.1455 | 0.0819 | 0.07491 | 0.0774 |
| tank_step | 6.977 | 6.983 | 6.919 | 6.785 | 6.842 | 6.514 | 6.71 |
| tank_tuning | 3.624e+08 | 3.617e+08 | 3.617e+08 | 4.021e+08 | 3.615e+08 | 4.023e+08 | 4.018e+08 |
| tank_linear_side | 132.7 | 134.5 | 137.2 | 106.9 | 139.7 | 112.7 | 109.5 |

## Run 2: extracted, tank capacitors at 46.5 um

The four drawn cells extracted and the buffer from its schematic, Cser at 1.7 pF, as in commit 95986c7 (`make crossings`). Every row was met at every crossing but gain_step_margin at ff_highrc_cold, which read 4.94 dB at 2.5 GHz against its 5 dB (the specification's gain_step of 4 dB held). The tank capacitors went to 45.5 um (doc/failures.md), and signoff/okemix_crossings.toml holds gain_step_margin at ff_highrc_cold in CI.

| Row | Unit | ff_highrc_cold | ff_highrc_hot | ff_highrc_hot_lowv | ff_hot_lowv | ss_hot | ss_lowrc_cold | ss_lowrc_hot |
|:--|:--|--:|--:|--:|--:|--:|--:|--:|
| balun_amp | dB | 0.6262 to 1.279 | 0.5687 to 1.254 | 0.5687 to 1.266 | 0.8719 to 1.281 | 0.5726 to 1.297 | 0.9503 to 1.34 | 0.9408 to 1.332 |
| balun_phase | deg | 1.307 to 8.078 | 0.9063 to 8.231 | 0.8974 to 8.299 | 4.885 to 9.88 | 0.7968 to 8.474 | 5.033 to 10.16 | 4.775 to 9.774 |
| buffer_gain | dB | -1.863 | -2.019 | -2.26 | -2.26 | -2.477 | -2.288 | -2.477 |
| buffer_gm | mS | 18.26 | 16.02 | 14.8 | 14.8 | 13.81 | 15.73 | 13.81 |
| buffer_gm_gds |  | 33.03 | 31.23 | 34.58 | 34.58 | 46.53 | 49.95 | 46.53 |
| cg_lin | dB | 8.162 to 8.432 | 5.572 to 5.922 | 5.549 to 5.894 | 3.791 to 3.895 | 5.648 to 5.988 | 5.427 to 5.536 | 3.794 to 3.895 |
| cg_lin_loop | dB | 8.161 to 8.435 | 5.571 to 5.925 | 5.549 to 5.896 | 3.786 to 3.906 | 5.646 to 5.99 | 5.422 to 5.548 | 3.79 to 3.904 |
| function | dB | 18.59 | 22.53 | 23.48 | 18.16 | 25.53 | 18.48 | 20.22 |
| function_tt | dB | 18.59 | 22.53 | 23.48 | 18.16 | 25.53 | 18.48 | 20.22 |
| gain_step | dB | 4.936 to 5.042 | 5.018 to 5.085 | 5.066 to 5.132 | 5.756 to 5.789 | 5.574 to 5.617 | 6.066 to 6.091 | 6.292 to 6.31 |
| gain_step_margin | dB | **4.936** to 5.042 | 5.018 to 5.085 | 5.066 to 5.132 | 5.756 to 5.789 | 5.574 to 5.617 | 6.066 to 6.091 | 6.292 to 6.31 |
| pair_current | mA | 0.4917 | 0.8172 | 0.7503 | 0.8095 | 0.7487 | 0.6528 | 0.799 |
| power_lin | mW | 10.81 | 10.88 | 8.112 | 8.095 | 7.883 | 7.775 | 7.866 |
| s11 | dB | -19.43 to -14.85 | -17.91 to -14.93 | -17.6 to -14.66 | -17.66 to -15.44 | -17.19 to -14.1 | -19.98 to -17.05 | -19.13 to -16.32 |
| s11_loop | dB | -27.23 to -11.96 | -26.99 to -11.8 | -25.95 to -11.63 | -22.57 to -11.75 | -24.13 to -11.3 | -26.65 to -12.72 | -24.31 to -12.33 |
| tail_headroom_a | V | 0.3722 | 0.3544 | 0.138 | 0.1302 | 0.06852 | 0.05701 | 0.06141 |
| tail_headroom_b | V | 0.3901 | 0.3682 | 0.1514 | 0.1467 | 0.0811 | 0.07426 | 0.07723 |
| tank_linear_side | ohm | 132.1 | 133.8 | 136.4 | 106.6 | 138.9 | 112.6 | 109.3 |
| tank_step | dB | 6.814 | 6.806 | 6.739 | 6.898 | 6.657 | 6.639 | 6.825 |
| tank_tuning | Hz | 3.611e+08 | 3.604e+08 | 3.604e+08 | 3.975e+08 | 3.602e+08 | 3.976e+08 | 3.972e+08 |
| tnet_amp | dB | 1.334 | 1.334 | 1.334 | 1.334 | 1.334 | 1.334 | 1.334 |
| tnet_amp_cb_strap | dB | 1.443 | 1.443 | 1.443 | 1.47 | 1.443 | 1.47 | 1.47 |
| tnet_amp_coupling | dB | 1.109 to 1.599 | 1.109 to 1.599 | 1.109 to 1.599 | 1.095 to 1.601 | 1.109 to 1.599 | 1.095 to 1.601 | 1.095 to 1.601 |
| tnet_amp_ct_strap | dB | 1.171 to 1.626 | 1.171 to 1.626 | 1.171 to 1.626 | 1.231 to 1.519 | 1.171 to 1.626 | 1.231 to 1.519 | 1.231 to 1.519 |
| tnet_phase | deg | 7.846 | 7.846 | 7.846 | 12.17 | 7.846 | 12.17 | 12.17 |
| tnet_phase_cb_strap | deg | 8.77 | 8.77 | 8.77 | 11.81 | 8.77 | 11.81 | 11.81 |
| tnet_phase_coupling | deg | 5.891 to 10.5 | 5.891 to 10.5 | 5.891 to 10.5 | 12.11 to 12.23 | 5.891 to 10.5 | 12.11 to 12.23 | 12.11 to 12.23 |
| tnet_phase_ct_strap | deg | 4.765 to 11.38 | 4.765 to 11.38 | 4.765 to 11.38 | 11.27 to 13.74 | 4.765 to 11.38 | 11.27 to 13.74 | 11.27 to 13.74 |
| tnet_s11 | dB | -16.6 | -16.6 | -16.6 | -13.59 | -16.6 | -13.59 | -13.59 |

## Run 3: extracted, tank capacitors at 45.5 um

The design as it stood at commit d7bd910, whose circuit and layout are unchanged since, `make crossings` with the four drawn cells extracted. Every row is met at every crossing. The thinnest are gain_step_margin at ff_highrc_cold (5.10 dB against 5), buffer_gain at ss_hot and ss_lowrc_hot (-2.48 dB against -2.5) and tail_headroom_a at ss_lowrc_cold (57 mV against 50).

| Row | Unit | ff_highrc_cold | ff_highrc_hot | ff_highrc_hot_lowv | ff_hot_lowv | ss_hot | ss_lowrc_cold | ss_lowrc_hot |
|:--|:--|--:|--:|--:|--:|--:|--:|--:|
| balun_amp | dB | 0.6254 to 1.276 | 0.5687 to 1.252 | 0.5701 to 1.264 | 0.8703 to 1.281 | 0.5716 to 1.294 | 0.9492 to 1.339 | 0.9399 to 1.332 |
| balun_phase | deg | 1.313 to 8.039 | 0.9208 to 8.198 | 0.9097 to 8.264 | 4.889 to 9.888 | 0.8073 to 8.453 | 5.04 to 10.17 | 4.777 to 9.779 |
| buffer_gain | dB | -1.863 | -2.019 | -2.26 | -2.26 | -2.477 | -2.288 | -2.477 |
| buffer_gm | mS | 18.26 | 16.02 | 14.8 | 14.8 | 13.81 | 15.73 | 13.81 |
| buffer_gm_gds |  | 33.03 | 31.23 | 34.58 | 34.58 | 46.53 | 49.95 | 46.53 |
| cg_lin | dB | 8.21 to 8.478 | 5.618 to 5.967 | 5.599 to 5.942 | 3.746 to 3.851 | 5.707 to 6.047 | 5.37 to 5.479 | 3.739 to 3.841 |
| cg_lin_loop | dB | 8.207 to 8.479 | 5.617 to 5.97 | 5.598 to 5.946 | 3.742 to 3.863 | 5.706 to 6.051 | 5.364 to 5.491 | 3.733 to 3.85 |
| function | dB | 18.33 | 22.26 | 23.21 | 17.8 | 25.27 | 18.11 | 19.86 |
| function_tt | dB | 18.33 | 22.26 | 23.21 | 17.8 | 25.27 | 18.11 | 19.86 |
| gain_step | dB | 5.1 to 5.207 | 5.188 to 5.257 | 5.252 to 5.321 | 5.681 to 5.713 | 5.838 to 5.88 | 5.954 to 5.976 | 6.178 to 6.195 |
| gain_step_margin | dB | 5.1 to 5.207 | 5.188 to 5.257 | 5.252 to 5.321 | 5.681 to 5.713 | 5.838 to 5.88 | 5.954 to 5.976 | 6.178 to 6.195 |
| pair_current | mA | 0.4916 | 0.8134 | 0.7559 | 0.8102 | 0.747 | 0.6519 | 0.7974 |
| power_lin | mW | 10.81 | 10.88 | 8.112 | 8.095 | 7.883 | 7.775 | 7.866 |
| s11 | dB | -19.65 to -15.05 | -17.97 to -15.06 | -17.66 to -14.78 | -17.59 to -15.4 | -17.22 to -14.16 | -19.91 to -17.02 | -19.09 to -16.3 |
| s11_loop | dB | -26.74 to -12.08 | -27.38 to -11.87 | -26.3 to -11.69 | -22.65 to -11.72 | -24.32 to -11.33 | -26.58 to -12.69 | -24.31 to -12.32 |
| tail_headroom_a | V | 0.3724 | 0.3545 | 0.1371 | 0.1302 | 0.06918 | 0.05706 | 0.06085 |
| tail_headroom_b | V | 0.3901 | 0.3682 | 0.1506 | 0.1467 | 0.08186 | 0.07431 | 0.07645 |
| tank_linear_side | ohm | 132.4 | 134.2 | 136.8 | 105.7 | 139.4 | 111.5 | 108.3 |
| tank_step | dB | 7.038 | 7.053 | 6.992 | 6.671 | 6.919 | 6.403 | 6.594 |
| tank_tuning | Hz | 3.681e+08 | 3.674e+08 | 3.674e+08 | 4.05e+08 | 3.672e+08 | 4.051e+08 | 4.047e+08 |
| tnet_amp | dB | 1.334 | 1.334 | 1.334 | 1.334 | 1.334 | 1.334 | 1.334 |
| tnet_amp_cb_strap | dB | 1.443 | 1.443 | 1.443 | 1.47 | 1.443 | 1.47 | 1.47 |
| tnet_amp_coupling | dB | 1.109 to 1.599 | 1.109 to 1.599 | 1.109 to 1.599 | 1.095 to 1.601 | 1.109 to 1.599 | 1.095 to 1.601 | 1.095 to 1.601 |
| tnet_amp_ct_strap | dB | 1.171 to 1.626 | 1.171 to 1.626 | 1.171 to 1.626 | 1.231 to 1.519 | 1.171 to 1.626 | 1.231 to 1.519 | 1.231 to 1.519 |
| tnet_phase | deg | 7.846 | 7.846 | 7.846 | 12.17 | 7.846 | 12.17 | 12.17 |
| tnet_phase_cb_strap | deg | 8.77 | 8.77 | 8.77 | 11.81 | 8.77 | 11.81 | 11.81 |
| tnet_phase_coupling | deg | 5.891 to 10.5 | 5.891 to 10.5 | 5.891 to 10.5 | 12.11 to 12.23 | 5.891 to 10.5 | 12.11 to 12.23 | 12.11 to 12.23 |
| tnet_phase_ct_strap | deg | 4.765 to 11.38 | 4.765 to 11.38 | 4.765 to 11.38 | 11.27 to 13.74 | 4.765 to 11.38 | 11.27 to 13.74 | 11.27 to 13.74 |
| tnet_s11 | dB | -16.6 | -16.6 | -16.6 | -13.59 | -16.6 | -13.59 | -13.59 |
