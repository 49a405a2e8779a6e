| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ring_drawn_cover | at least 100 | 100 | % | tt | 100 | 100 | met |
