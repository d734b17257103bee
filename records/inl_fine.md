| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 2 ke to 25 ke, 16 charges and the knee, at the search's code | at most 2 | 1.774 | % of full scale | ss_hot_high ileak=200p search=1 | 1.666 | 1.774 | met on the schematic |
| 2 ke to 25 ke, 33 charges and the knee, at the search's code | at most 2 | 1.883 | % of full scale | ss_hot_high ileak=200p points=33 search=1 | 1.204 | 1.883 | met on the schematic |
| monotonic_fine_dense | at most 0 | 0 |  | tt ileak=0 points=33 search=1 | 0 | 0 | met on the schematic |
| the code of the dense sweep | at least 0, at most 15 | 11 |  | ss_cold ileak=200p points=33 search=1 | 5 | 11 | met on the schematic |
