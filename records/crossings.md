| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| function | at most 0 | 0 |  | tt ileak=0 | 0 | 0 | met on the schematic |
| knee_leak | at most 1 | 0.16373 | % | ff_hot_low | 0.12941 | 0.16373 | met on the schematic |
| charge_gain | at least -5, at most 5 | -100 | % | ss_cold_bcs | -100 | -23.34 | missed on the schematic |
| out_100ke | at least 0.28 | 0.1507 | V | ff_hot_low | 0.1507 | 1.1399 | missed on the schematic |
| comp_hysteresis | at least 4, at most 10 | 9.4201 | mV | ss_hot_low | 7.526 | 9.4201 | met on the schematic |
| comp_recovery | at least 2, at most 2 | 2 |  | tt | 2 | 2 | met on the schematic |
| tdac_monotonic | at least 0.8 | 1.1474 | mV | ss_cold_bcs | 1.1474 | 1.5909 | met on the schematic |
| csa_phase_margin | at least 60 |  | deg |  |  |  | not measured |
| tot_100ke_coarse | at most 4 |  | us |  |  |  | not measured |
| tot_100ke_coarse_ss_hot_low | at most 3.6 | 3.6333 | us | ss_hot_low | 3.6333 | 3.6333 | missed on the schematic |
| inl_coarse | at most 2 |  | % of full scale |  |  |  | not measured |
| trim_spread | at most 40 | 53.514 | e rms | ss_cold_bcs ileak=200p, sigma of 5 samples | 10.631 | 53.514 | missed on the schematic |
| trim_in_span | at most 0 | 1 |  | ss_cold_bcs ileak=200p sample 3 | 0 | 1 | missed on the schematic |
