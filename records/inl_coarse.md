| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 2 ke to 100 ke, 33 charges evenly, at the search's code | at most 2 | 2.191 | % of full scale | ss_cold ileak=0 knee=0 points=33 search=1 | 0.992 | 2.191 | missed on the schematic |
| monotonic_coarse_dense | at most 0 | 0 |  | tt ileak=0 knee=0 points=33 search=1 | 0 | 0 | met on the schematic |
| the code of the dense sweep | at least 0, at most 15 | 6 |  | tt ileak=0 knee=0 points=33 search=1 | 6 | 8 | met on the schematic |
