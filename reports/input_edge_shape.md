# Library input edge shape

The shape is the mean of the rising and falling output of data element 3 in a chain of 4 at tt. Each tap loads a sampling latch that is tracking, and the chain is driven by a straight 60 ps ramp from rail to rail. Time is in units of the 20% to 80% time.

| time | share |
|-----:|------:|
| 0.0000 | 0 |
| 0.0939 | 0.01 |
| 0.1878 | 0.02 |
| 0.3677 | 0.05 |
| 0.5396 | 0.1 |
| 0.7875 | 0.2 |
| 1.0101 | 0.3 |
| 1.2007 | 0.4 |
| 1.3661 | 0.5 |
| 1.5145 | 0.6 |
| 1.6530 | 0.7 |
| 1.7875 | 0.8 |
| 1.9665 | 0.9 |
| 2.1459 | 0.95 |
| 2.5991 | 0.98 |
| 2.8843 | 0.99 |
| 3.1695 | 1 |

## Difference from the shape

Each edge is normalised in the same way. The clock chain runs at the corner's VCTRL, each tap clocking a sampling and a deskew latch. The share difference is the largest at equal normalised time, and the time difference is the largest at equal share, in % of the 20% to 80% time.

| corner | element | edge | share difference | time difference, % |
|--------|---------|------|-----------------:|-------------------:|
| tt | sds_data_delay | rise | 0.0163 | 8.58 |
| tt | sds_data_delay | fall | 0.0148 | 8.58 |
| tt | sds_clock_delay | rise | 0.0644 | 205.15 |
| tt | sds_clock_delay | fall | 0.1454 | 65.95 |
| ss | sds_data_delay | rise | 0.0185 | 12.08 |
| ss | sds_data_delay | fall | 0.0054 | 3.39 |
| ss | sds_clock_delay | rise | 0.0729 | 200.86 |
| ss | sds_clock_delay | fall | 0.1417 | 88.85 |

The figures come from 4 ngspice transients, which took 26.4 s of core time in all.

It was made with this command.

```
python3 -m splitdelay.characterise.shape --out build/shape/runs --write signoff/splitdelay.toml --report reports/input_edge_shape.md
```
