| Row | Limit | Worst | Unit | Where | Least | Greatest |
|---|---|---|---|---|---|---|
| stretch: noise figure at typical | at most 3.5 | 1.844 | dB | tt | 1.844 | 1.844 |
