| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| trim_spread | at most 40 |  | e rms |  |  |  | not measured |
| trim_spread_before | no limit |  | e rms |  |  |  | not measured (stretch) |
| trim_in_span | at most 0 |  |  |  |  |  | not measured |
