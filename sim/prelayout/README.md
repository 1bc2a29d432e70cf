# Pre-layout sizing

These benches time the data and clock elements on netlists exported from xschem/sds_data_delay.sch and xschem/sds_clock_delay.sch, before layout. Run them from the repository root with `python3 sim/prelayout/run.py` (add `--corner tt` for one corner). The script exports simulation netlists of both cells, runs each bench in its own folder under build/prelayout/CORNER/, up to four at a time with one thread each, and prints the table in section 3. The extracted netlists are timed by `make first-elements` instead, and reports/first_elements.md holds those figures.

## 1 Benches

data_chain.spice drives a differential pulse through one data element into a chain of five, with a sixth element as the load of the fifth tap, and times the third element of the chain from its A to its Y at half the supply. clock_chain.spice drives five clock elements and a sixth as load straight from a pulse, and sweeps VCTRL over 1.2, 1.65, 1.8, 1.95 and 2.5 V. Both edges are taken in the second 10 ns period with a maximum step of 2 ps.

Every tap carries its latch pins, modelled in loads.spice as gate loads with source, drain and bulk on their rails, at l = 0.45 um. A data tap has one latch data pin on Y and one on Y_N, and a clock tap has a sampling-latch and a deskew-latch clock pin. The clock element's own dummy (MDN and MDP) equals two clock pins, so its two inverters see the same load.

| Load | nmos W (um) | pmos W (um) |
|---|---:|---:|
| latch_data_pin  | 1.0 | 2.0 |
| latch_clock_pin | 0.3 | 0.6 |

The corners are the ones below.

| Corner | Models | Supply (V) | Temperature (C) |
|---|---|---:|---:|
| tt | mos_tt | 3.3 |  27 |
| ss | mos_ss | 3.0 | 125 |

## 2 Sizes

The schematics hold the sizes below. All devices have L = 0.45 um, and widths are totals over the fingers. They were set on the extracted netlists, where the data element must give Dd = 160 ps at tt and the clock element Dd + 20 ps near VCTRL = 1.8 V (the first element measurements report), so the pre-layout figures of section 3 are a record and not the sizing target.

| Cell | Device | W (um) | ng |
|---|---|---:|---:|
| sds_data_delay  | MP_A, MP_AN            | 2.14 | 2 |
| sds_data_delay  | MN_A, MN_AN            | 0.76 | 1 |
| sds_data_delay  | MPK_Y, MPK_YN          | 1.50 | 1 |
| sds_data_delay  | MNK_Y, MNK_YN          | 0.50 | 1 |
| sds_clock_delay | MP1, MP2               | 4.68 | 2 |
| sds_clock_delay | MN1, MN2               | 3.00 | 2 |
| sds_clock_delay | MS1A, MS1B, MS2A, MS2B | 1.35 | 1 |
| sds_clock_delay | MDP                    | 1.20 | 1 |
| sds_clock_delay | MDN                    | 0.60 | 1 |

## 3 Results

`python3 sim/prelayout/run.py` gave the delays below. Rise runs from A rising to Y rising, fall from A falling to Y falling.

| Corner | Element | VCTRL (V) | Rise (ps) | Fall (ps) | Mean (ps) | Rise − fall (ps) |
|---|---|---:|---:|---:|---:|---:|
| tt | data  |    – | 157.5 | 157.6 | 157.5 | −0.09 |
| tt | clock | 1.20 | 439.8 | 440.9 | 440.4 | −1.11 |
| tt | clock | 1.65 | 229.9 | 230.2 | 230.0 | −0.38 |
| tt | clock | 1.80 | 204.4 | 204.7 | 204.5 | −0.27 |
| tt | clock | 1.95 | 187.3 | 187.5 | 187.4 | −0.19 |
| tt | clock | 2.50 | 158.8 | 158.8 | 158.8 | −0.02 |
| ss | data  |    – | 228.3 | 228.3 | 228.3 | −0.01 |
| ss | clock | 1.20 | 625.6 | 627.2 | 626.4 | −1.59 |
| ss | clock | 1.65 | 323.9 | 324.3 | 324.1 | −0.44 |
| ss | clock | 1.80 | 290.0 | 290.3 | 290.2 | −0.27 |
| ss | clock | 1.95 | 268.2 | 268.4 | 268.3 | −0.15 |
| ss | clock | 2.50 | 232.9 | 232.9 | 232.9 |  0.06 |

The same run prints the clock figures below. The slope is taken from the 1.65 V and 1.95 V points, and the trim point is where the mean Dc equals the corner's Dd + 20 ps, interpolated linearly between measured points.

| Corner | Dc(1.2 V) / Dc(2.5 V) | Largest rise − fall (ps) | Slope at 1.8 V (ps per 0.15 V) | Trim point (V) |
|---|---:|---:|---:|---:|
| tt | 2.773 | −1.11 | −21.3 | 2.140 |
| ss | 2.690 | −1.59 | −27.9 | 2.260 |

At 1.8 V the pre-layout clock element is about 22 ps slower than the extracted one, while the data element is within 4 ps of it. Before layout the kit's models add an estimate of the diffusion parasitics (pre_layout=1). Judging by these delays, that estimate is larger than what extraction finds for the wide clock devices, so the pre-layout trim point lies near 2.1 V where the extracted one lies at 1.82 V.
