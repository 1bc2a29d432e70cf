# Pre-layout sizing

These benches set the device sizes kept in xschem/sds_data_delay.sch and xschem/sds_clock_delay.sch. Run them from the repository root with `python3 sim/prelayout/run.py` (add `--corner tt` for one corner). The script exports simulation netlists of both cells from the schematics, runs each bench in its own folder under build/prelayout/CORNER/, and prints the table below. Each ngspice run uses one thread.

## Benches

data_chain.spice drives five data elements from a differential pulse, with a sixth element as the load of the fifth tap, and measures the third element from its A to its Y at the 50% points. clock_chain.spice does the same for five clock elements at a fixed VCTRL, swept over 1.2, 1.5, 1.8, 2.1 and 2.5 V. Every tap carries its latch pins as well: one sampling latch input on each data rail, and one sampling and one deskew latch clock on each clock tap. A latch pin is modelled in loads.spice as the gates of an nmos of 1.0 um and a pmos of 2.0 um with source, drain and bulk tied to their rails, which is also how the dummy on X is built, so the two inverters of a clock element see the same load.

| Corner | Models | Supply | Temperature |
|---|---|---|---|
| tt | mos_tt | 3.3 V | 27 C |
| ss | mos_ss | 3.0 V | 125 C |

## Sizes

All devices have L = 0.45 um. Widths are totals over the fingers.

| Cell | Device | W (um) | ng |
|---|---|---|---|
| sds_data_delay  | MP_A, MP_AN       | 2.40 | 2 |
| sds_data_delay  | MN_A, MN_AN       | 0.85 | 1 |
| sds_data_delay  | MPK_Y, MPK_YN     | 1.50 | 1 |
| sds_data_delay  | MNK_Y, MNK_YN     | 0.50 | 1 |
| sds_clock_delay | MP1, MP2          | 2.34 | 1 |
| sds_clock_delay | MN1, MN2          | 1.90 | 1 |
| sds_clock_delay | MS1, MS2          | 3.40 | 2 |
| sds_clock_delay | MDP               | 4.00 | 2 |
| sds_clock_delay | MDN               | 2.00 | 2 |

The data element uses 10 fingers and the clock element 12, the most a slice allows.

## Results

| Corner | Element | VCTRL (V) | Rise (ps) | Fall (ps) | Mean (ps) | Rise − fall (ps) |
|---|---|---|---|---|---|---|
| tt | data  | –   | 144.5 | 144.8 | 144.6 | −0.33 |
| tt | clock | 1.2 | 435.0 | 436.7 | 435.8 | −1.68 |
| tt | clock | 1.5 | 294.8 | 295.3 | 295.1 | −0.52 |
| tt | clock | 1.8 | 255.4 | 255.4 | 255.4 | −0.01 |
| tt | clock | 2.1 | 242.4 | 242.2 | 242.3 |  0.17 |
| tt | clock | 2.5 | 235.0 | 234.8 | 234.9 |  0.25 |
| ss | data  | –   | 209.8 | 209.6 | 209.7 |  0.18 |
| ss | clock | 1.2 | 634.4 | 636.8 | 635.6 | −2.39 |
| ss | clock | 1.5 | 433.9 | 434.5 | 434.2 | −0.53 |
| ss | clock | 1.8 | 381.5 | 381.4 | 381.5 |  0.17 |
| ss | clock | 2.1 | 363.2 | 362.8 | 363.0 |  0.39 |
| ss | clock | 2.5 | 352.0 | 351.6 | 351.8 |  0.48 |

Dc(1.2 V) / Dc(2.5 V) is 1.86 at tt and 1.81 at ss.

The data element meets its pre-layout aim of about 145 ps with a rise−fall difference well under 1 ps. The clock element meets the tuning ratio and the rise−fall limit, but not its delay: Dc at 1.8 V is 255 ps against an aim of 165 ps, and even at 2.5 V it is 235 ps, so the chain cannot be trimmed to Dc = Dd + 20 ps.

## Clock element delay

The fixed loads set the floor. Each inverter of the clock element drives two latch pins' worth of gate (6 um) besides the next inverter, and the pull-down runs through two series devices. With the starting sizes (MP 2.2 um, MN 1.0 um) Dc stays at 262 ps at tt even with MS1 and MS2 at 3.8 um and VCTRL at the full 3.3 V. Widening MP and MN to the finger limits gives the best result inside the 12-finger budget, and MS1 and MS2 were then cut back to 3.4 um to hold the ratio above 1.8 at ss. The sweeps at tt and 1.8 V are summarised here.

| MP (um, ng) | MN (um) | MS (um, ng) | Dc at 1.8 V (ps) | Ratio |
|---|---|---|---|---|
| 2.2, 1  | 1.0 | 1.0, 1 | 433 | 2.81 |
| 2.2, 1  | 1.0 | 1.9, 1 | 316 | 2.00 |
| 2.2, 1  | 1.0 | 3.8, 2 | 274 | 1.39 |
| 4.68, 2 | 1.9 | 1.9, 1 | 311 | 2.82 |
| 2.34, 1 | 1.9 | 3.8, 2 | 248 | 1.74 |
| 2.34, 1 | 1.9 | 3.4, 2 | 255 | 1.86 |
| 4.68, 2 | 1.9 | 3.8, 2 | 224 | 2.00 |

The last row needs 14 fingers and still misses the aim by about 60 ps. Reaching 165 ps needs a change of plan rather than of sizes, such as lighter latch clock pins, buffered latch clocks, or a retargeted Dd.

## Data rail loading

The benches put a latch input on both Y and Y_N. If the sampling latch loads only Y, the same data element gives 123.6 ps rise and 125.6 ps fall at tt (181.0 and 181.3 ps at ss), so it would need resizing once the latch is drawn.
