| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| slice loop margin | at least 55 | 45 | deg | tt | 45 | 45 | missed |
