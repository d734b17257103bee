| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 2 ke to 25 ke, 16 charges and the knee, at the search's code | at most 2 | 1.66 | % of full scale | ss_hot_high ileak=200p search=1 | 1.597 | 1.66 | met on the schematic |
| 2 ke to 25 ke, 33 charges and the knee, at the search's code | at most 2 | 1.763 | % of full scale | ss_hot_high ileak=200p points=33 search=1 | 1.26 | 1.763 | met on the schematic |
| monotonic_fine_dense | at most 0 | 0 |  | tt ileak=0 points=33 search=1 | 0 | 0 | met on the schematic |
| the code of the dense sweep | at least 0, at most 15 | 4 |  | ss_hot_low ileak=0 points=33 search=1 | 4 | 10 | met on the schematic |
