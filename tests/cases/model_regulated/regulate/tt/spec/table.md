| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settled VOUT with REG high, period-averaged, 2 uA load | at least 2.771, at most 2.943 | 2.8183 | V | tt vdd=1.08 | 2.8183 | 2.8591 | met on the schematic |
| Highest VOUT from enable to 1.6 us with REG high, the regulate deck stopped before its load step | at most 3 | 2.8836 | V | tt stop_at=1.6e-06 vdd=1.32 | 2.8836 | 2.8836 | met on the schematic |
| Lowest period-averaged VOUT after a 2 to 12 uA load step, below its level before | at most 5 | 3.2973 | % | tt vdd=1.08 | 2.2262 | 3.2973 | met on the schematic |
| Supply power with REG high at 1.2 V, 27 C, 2 uA load | at most 0.3 | 0.27355 | mW | tt temp=27 vdd=1.2 | 0.27355 | 0.27355 | met on the schematic |
