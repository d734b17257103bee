| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| charges from 1 ke to full scale without exactly one clean pulse | at most 0 | 0 |  | tt range=0 | 0 | 0 | met on the schematic |
| INL from 2 ke to full scale over the record's charges | at most 2 | 1.583 | % of full scale | tt range=1 | 1.205 | 1.583 | met on the schematic |
| steps where ToT does not grow with charge | at most 0 | 0 |  | tt range=0 | 0 | 0 | met on the schematic |
