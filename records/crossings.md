| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| function | at most 0 | 2 |  | ss_cold_bcs ileak=0 | 0 | 2 | missed on the schematic |
| knee_leak | at most 1 | 447.82 | % | ss_cold_bcs | 0.13259 | 447.82 | missed on the schematic |
| charge_gain | at least -5, at most 5 | -100 | % | ss_cold_bcs | -100 | -25.33 | missed on the schematic |
| out_100ke | at least 0.28 | 0.1491 | V | ff_hot_low | 0.1491 | 1.1399 | missed on the schematic |
| comp_hysteresis | at least 4, at most 10 | 9.4201 | mV | ss_hot_low | 7.526 | 9.4201 | met on the schematic |
| comp_recovery | at least 2, at most 2 | 2 |  | tt | 2 | 2 | met on the schematic |
| tdac_monotonic | at least 0.8 | 1.2153 | mV | ss_cold_bcs | 1.2153 | 1.6793 | met on the schematic |
| csa_phase_margin | at least 60 |  | deg |  |  |  | not measured |
| tot_100ke_coarse | at most 4 | 3.7261 | us | ss_cold_bcs | 3.1183 | 3.7261 | met on the schematic |
| tot_100ke_coarse_ss_hot_low | at most 3.6 | 3.6245 | us | ss_hot_low | 3.6245 | 3.6245 | missed on the schematic |
| inl_coarse | at most 2 | 1.968 | % of full scale | ss_cold_bcs | 1.114 | 1.968 | met on the schematic |
| trim_spread | at most 40 | 86.483 | e rms | ff_hot_wcs ileak=200p, sigma of 5 samples | 27.377 | 86.483 | missed on the schematic |
| trim_in_span | at most 0 | 0 |  | ss_hot_low ileak=0 sample 1 | 0 | 0 | met on the schematic |
