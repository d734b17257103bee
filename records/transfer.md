| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| charges from 1 ke to full scale without exactly one clean pulse | at most 0 | 2 |  | tt range=0 | 1 | 2 | missed on the schematic |
| INL from 2 ke to full scale over the record's charges | at most 2 | 2.779 | % of full scale | tt range=0 | 1.975 | 2.779 | missed on the schematic |
| steps where ToT does not grow with charge | at most 0 | 0 |  | tt range=0 | 0 | 0 | met on the schematic |
