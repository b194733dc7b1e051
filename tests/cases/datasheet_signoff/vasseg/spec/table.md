| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Stage switches at typical: Vout error from 1.8 V at 100 mA, code 111 | at most 2 | 0.002 | % | tt | 0.002 | 0.002 | met on the schematic |
| Vout error from 1.8 V at 100 mA, code 111 | at most 2 | 0.009 | % | ss_cold | 0.002 | 0.009 | met on the schematic |
| Efficiency at 100 mA, 1.8 V out, code 111 | at least 85 | 93.6 | % | ff_hot | 93.6 | 95.5 | met on the schematic |
| Efficiency at 100 mA, code 111, worst corner (stretch) | at least 90 | 93.6 | % | ff_hot | 93.6 | 95.5 | met on the schematic (stretch) |
| At 10 mA, best code's efficiency less code 111's | at least 3 | 8.5 | points | tt | 8.5 | 8.5 | met on the schematic |
| Dead time before the switch node rises (NMOS off to PMOS on) | at least 0.5, at most 5 | 3.04 | ns | ff_hot | 2.49 | 3.04 | met on the schematic |
| Dead time before the switch node falls (PMOS off to NMOS on) | at least 0.5, at most 5 | 3.53 | ns | ff_hot | 2.67 | 3.53 | met on the schematic |
| Dead time before the switch node rises, under mismatch | at least 0.5, at most 5 | 3.1 | ns | ff_hot sample 17 | 2.4 | 3.1 | met on the schematic |
| Dead time before the switch node falls, under mismatch | at least 0.5, at most 5 | 3.6 | ns | ff_cold sample 2 | 2.6 | 3.6 | met on the schematic |
| PMOS plus NMOS on-resistance at code 111, routing included | at most 1.5 | 1.22 | ohm | ss_hot | 1.22 | 1.22 | met on the schematic |
| Worst error of the segment gate charges from 1:2:4 | at most 10 | 1.1 | % | tt | 1.1 | 1.1 | met on the schematic |
| Driver, level-shifter and bias current from Vin at code 111 | at most 3 | 0.88 | mA | tt | 0.88 | 0.88 | met on the schematic |
| Leakage into the switch node at Vin/2, every segment off, 125 C (stretch) | at most 1 | 1.6 | uA | ff_hot | 0.3 | 1.6 | missed on the schematic (stretch) |
| Model against transistors: efficiency at 100 mA, code 111 | at most 2 |  | points |  |  |  | not measured |
| Largest power-gate drive from power-up until vddl is valid, pwm low, code 111 | at most 0.5 | 0.39 | V | ss_cold | 0.21 | 0.39 | met on the schematic |
| Largest power-gate drive from power-up until vddl is valid, under mismatch | at most 0.5 | 0.389 | V | ss_cold sample 7 | 0.342 | 0.389 | met on the schematic |
| Largest miss of a group's on-resistance or gate charge from the seven-identical-unit fit of the model | at most 5 |  | % |  |  |  | not measured |
| PFM efficiency at 1 mA, code 001, 40 mA pulses with diode emulation | at least 85 |  | % |  |  |  | not measured |
| Inductor current as the NMOS gates fall through 0.5 V, third PFM pulse at code 001 | at least -5, at most 5 |  | mA |  |  |  | not measured |
| Inductor current as the NMOS gates fall through 0.5 V, third PFM pulse at code 001, under mismatch | at least -5, at most 5 |  | mA |  |  |  | not measured |
| Sets of the zero-cross latch in 20 periods at 100 mA, code 111, dcm high | at most 0 |  | sets |  |  |  | not measured |
