| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain at Vctrl 1.1 V less gain at 0.3 V, with the trim codes found at 27 C and 1.8 V; extracted where drawn | at least 40 | 40.131 | dB |
