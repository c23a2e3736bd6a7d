| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| least code step | x | 1 | u | tt | 1 | 1 | met on the schematic |
| integrator nonlinearity | x | 1 | u | tt | 1 | 1 | met on the schematic |
| op-amp loop margin | x | 1 | u | tt | 1 | 1 | missed on the schematic |
| comparator resolve time | x | 1 | u | tt | 1 | 1 | met on the schematic |
| interleave code difference | x | 1 | u | tt | 1 | 1 | missed on the schematic |
| model ENOB | x | 1 | u | tt | 1 | 1 | met |
| model against transistors | x | 1 | u | tt | 1 | 1 | not measured |
| logic bench failures | x | 1 | u | tt | 1 | 1 | met |
| window edge | x | 1 | u | tt | 1 | 1 | met on the schematic |
| highest V_CE | x | 1 | u | tt | 1 | 1 | met on the schematic |
| core power | at most 28 | 20.2 | mW | tt | 20.2 | 20.2 | met on the schematic |
