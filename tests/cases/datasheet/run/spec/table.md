| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| about gain | at most 9 | 3 | mV | ff_hot | 1 | 3 | met on the schematic |
| about gain mismatch | at most 9 | 4 | mV | ff_hot | 2 | 4 | met on the schematic |
| about function | at most 9 | 5 | mV | ff_hot | 3 | 5 | met on the schematic |
| about offset | at least -6, at most 6 | -2.558 | mV | sf_hot vcm=0 | -2.558 | 2.3 | met on the schematic |
| about aol | at most 9 | 7 | mV | ff_hot | 5 | 7 | met on the schematic |
| about phase margin | at most 9 | 8 | mV | ff_hot | 6 | 8 | met on the schematic |
| about bandwidth | no limit | 65.59 | kHz | tt | 57.18 | 70.07 | measured on the schematic (stretch) |
| about psrr dc | at most 9 | 10 | mV | ff_hot | 8 | 10 | met on the schematic |
| about psrr 1k | at most 9 | 11 | mV | ff_hot | 9 | 11 | met on the schematic |
| about swing low | at most 9 | 12 | mV | ff_hot | 10 | 12 | met on the schematic |
| about swing high | at most 9 | 13 | mV | ff_hot | 11 | 13 | met on the schematic |
| about inp current | no limit | -0.1942 | nA | tt vcm=0 vsense=0 | -0.8238 | -0.02438 | measured on the schematic (stretch) |
| about inn current | at most 9 | 15 | mV | ff_hot | 13 | 15 | met on the schematic |
| about enable settling | at most 9 | 16 | mV | ff_hot | 14 | 16 | met on the schematic |
| about set window | at most 9 | 17 | mV | ff_hot | 15 | 17 | met on the schematic |
| about enable out min | no limit | -0.001112 | V | tt | -0.001112 | 0.1092 | measured on the schematic (stretch) |
| about enable out max | at most 9 | 19 | mV | ff_hot | 17 | 19 | met on the schematic |
| about offset testmode | at most 9 | 20 | mV | ff_hot | 18 | 20 | met on the schematic |
| about supply current | at most 9 | 21 | mV | ff_hot | 19 | 21 | met on the schematic |
| about shutdown current | no limit | 0.0123 | uA | tt | 0.0123 | 0.456 | measured on the schematic (stretch) |
| about ref current | at most 9 | 23 | mV | ff_hot | 21 | 23 | met on the schematic |
| about tail copy | at most 9 | 24 | mV | ff_hot | 22 | 24 | met on the schematic |
| about noise | at most 150 | 174.9 | nV/rtHz | sf_hot | 152.6 | 174.9 | missed on the schematic (stretch) |
| about cmrr | at most 9 | 26 | mV | ff_hot | 24 | 26 | met on the schematic |
| about model gain | at most 9 | 27 | mV | ff_hot | 25 | 27 | met on the schematic |
| about qfgsc rout | at most 9 | 28 | mV | ff_hot | 26 | 28 | met on the schematic |
| about qfgsc compliance | at most 9 | 29 | mV | ff_hot | 27 | 29 | met on the schematic |
| about qfg set | at most 9 | 30 | mV | ff_hot | 28 | 30 | met on the schematic |
