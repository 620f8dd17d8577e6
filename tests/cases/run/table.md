| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain at Vctrl 1.1 V less gain at 0.3 V, with the trim codes found at 27 C and 1.8 V; extracted where drawn | at least 40 | 40.131 | dB | ff_cold | 40.131 | 41.729 | met on the schematic |
| largest \|gain - (-5 dB + 50 dB/V (Vctrl - 0.3 V))\| over 0.3 to 1.1 V in 0.1 V steps, after trim, at each process corner | at most 1 | 0.714 | dB | ss_cold temp=27 vdd=1.8 | 0.2797 | 0.714 | met on the schematic |
| whole circuit in transient, amplifying at Vctrl 1.1 V: output common mode, worst over the run | at least 0.85, at most 0.95 | 0.94 | V | ss_cold | 0.89851 | 0.94 | met on the schematic |
| untrimmed slope (G(1.1 V) - G(0.3 V)) / 0.8 V of the model fitted at the corner, mid codes: inside the slope code's reach (cs 1 to 14 bring it to 50 dB/V) | at least 44.6, at most 58.1 | 45.0 | dB/V | ff_cold | 45.0 | 53.376 | met on the schematic |
| the Verilog-A model, with parameters from this corner's transistor runs, against the transistors' gain at Vctrl 0.3, 0.5, 0.7, 0.9 and 1.1 V | at most 0.5 |  | dB |  |  |  | not measured |
