| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 2.44 GHz with the code that the start-up search chose; extracted core, transistors | at least 10 | 13.332 | dB | ss_hot | 13.332 | 16.413 | met |
| stretch: noise figure at typical | at most 3.5 | 1.844 | dB | tt | 1.844 | 1.844 | met (stretch) |
