<!-- Written by splitdelay.bench.elements, from `python3 -m splitdelay.bench.elements --report reports/first_elements.md`. Regenerate it, do not edit it. -->

# Extracted delay elements

These are the figures of the data element sds_data_delay and the clock element sds_clock_delay taken on their extracted netlists, build/extracted/sds_data_delay.spice (sha256 6a0f5fa81a10) and build/extracted/sds_clock_delay.spice (sha256 b812d3703ead). The netlists are flat, keep the schematic's port order and carry the wiring capacitance and the wire resistance of the signal nets (152 resistors in all). Their devices are already calls of the kit's sg13_hv_nmos and sg13_hv_pmos subcircuits with pre_layout=0, so they are included unchanged. Each bench is a chain of five elements with a sixth as the load of the fifth tap, and the third element is timed from its A to its Y at half the supply.

Every figure here comes from `make first-elements`, which runs `signoff extract signoff/splitdelay.toml sds_tap sds_data_delay sds_clock_delay` and then `python3 -m splitdelay.bench.elements --report reports/first_elements.md`.

The decks, netlists and ngspice logs of each run are kept in build/bench/elements/CORNER/RUN/.

## 1 Conditions

The corners below were run, each with the kit's cornerMOShv.lib section. They are the sign-off corners of the locked specification, whose VCTRL is the one at which the views are characterised.

| Corner | Models | Supply (V) | Temperature (C) | VCTRL (V) |
|--------|--------|-----------:|----------------:|----------:|
| tt     | mos_tt |        3.3 |              27 |      1.82 |
| ss     | mos_ss |        3.0 |             125 |      1.84 |

The data chain is driven from ideal differential sources with 50 ps edges through one more data element, so the first element of the chain sees real edges. Each data tap carries a sampling-latch data pin on Y and on Y_N. The clock chain is driven from an ideal source with 50 ps edges, VCTRL comes from a DC source, and each clock tap carries a sampling-latch clock pin and a deskew-latch clock pin. The pins are modelled as the gates below, l = 0.45 um, with source, drain and bulk on their rails.

| Load            | nmos W (um) | pmos W (um) |
|-----------------|------------:|------------:|
| latch data pin  |         1.0 |         2.0 |
| latch clock pin |         0.3 |         0.6 |

Both edges are taken in the second period of a 10 ns input, after the chain has settled. The transient has a maximum step of 2 ps, and every ngspice run uses one thread.

## 2 Data element

Dd rise runs from A rising through half the supply to Y rising through half the supply, and Dd fall from A falling to Y falling.

| Corner | Rise (ps) | Fall (ps) | Mean (ps) | Rise − fall (ps) |
|--------|----------:|----------:|----------:|-----------------:|
| tt     |     161.6 |     161.5 |     161.5 |            +0.06 |
| ss     |     235.9 |     235.9 |     235.9 |            +0.06 |

## 3 Clock element

Dc is measured in the same way at 1.2 V, at 2.5 V, and at five points within 0.15 V of each corner's own VCTRL.

| Corner | VCTRL (V) | Rise (ps) | Fall (ps) | Mean (ps) | Rise − fall (ps) |
|--------|----------:|----------:|----------:|----------:|-----------------:|
| tt     |      1.20 |     391.3 |     396.9 |     394.1 |            -5.59 |
| tt     |      1.67 |     202.2 |     204.1 |     203.1 |            -1.92 |
| tt     |      1.77 |     187.1 |     188.6 |     187.8 |            -1.54 |
| tt     |      1.82 |     180.9 |     182.3 |     181.6 |            -1.37 |
| tt     |      1.87 |     175.5 |     176.7 |     176.1 |            -1.23 |
| tt     |      1.97 |     166.6 |     167.6 |     167.1 |            -0.95 |
| tt     |      2.50 |     143.1 |     143.2 |     143.2 |            -0.15 |
| ss     |      1.20 |     558.5 |     566.1 |     562.3 |            -7.61 |
| ss     |      1.69 |     281.7 |     283.7 |     282.7 |            -1.93 |
| ss     |      1.79 |     262.7 |     264.2 |     263.4 |            -1.41 |
| ss     |      1.84 |     255.1 |     256.3 |     255.7 |            -1.20 |
| ss     |      1.89 |     248.6 |     249.6 |     249.1 |            -1.00 |
| ss     |      1.99 |     237.9 |     238.5 |     238.2 |            -0.67 |
| ss     |      2.50 |     210.4 |     210.2 |     210.3 |            +0.21 |

The summary below takes the tuning ratio from the means at 1.2 V and 2.5 V, and the slope from the means 0.15 V below and above the corner's VCTRL, given per 0.15 V.

| Corner | Dc(1.2 V) / Dc(2.5 V) | Largest rise − fall (ps) | At VCTRL (V) | Corner VCTRL (V) | Slope (ps per 0.15 V) |
|--------|----------------------:|-------------------------:|-------------:|-----------------:|----------------------:|
| tt     |                 2.753 |                    -5.59 |         1.20 |             1.82 |                 -18.0 |
| ss     |                 2.673 |                    -7.61 |         1.20 |             1.84 |                 -22.3 |

## 4 Time step

The tt data bench was run again with the maximum step halved to 1 ps.

| Maximum step (ps) | Rise (ps) | Fall (ps) | Mean (ps) | Rise − fall (ps) |
|------------------:|----------:|----------:|----------:|-----------------:|
|                 2 |    161.57 |    161.50 |    161.54 |            +0.06 |
|                 1 |    161.57 |    161.50 |    161.53 |            +0.07 |

Halving the step moves the mean by -0.002 ps and rise − fall by +0.004 ps.

## 5 Trim point

The trim asks for Dc = Dd + 20 ps at each corner. The VCTRL that gives it is interpolated linearly between the two measured points on either side of it, which lie 0.05 V apart near the corner's own VCTRL. The table compares it with the VCTRL at which the corner's views are characterised.

| Corner | Dd (ps) | Target Dc (ps) |  Between (V) | Trim (V) | Corner VCTRL (V) | Trim − corner (V) |
|--------|--------:|---------------:|-------------:|---------:|-----------------:|------------------:|
| tt     |   161.5 |          181.5 | 1.82 to 1.87 |    1.821 |             1.82 |            +0.001 |
| ss     |   235.9 |          255.9 | 1.79 to 1.84 |    1.839 |             1.84 |            -0.001 |

The tt trim lies inside the sizing window of 1.65 to 1.95 V.

At tt the measured Dc falls less steeply at each higher VCTRL. If it keeps that shape between the points, the straight line lies above the curve, and the true trim point is at a slightly lower VCTRL than the interpolated one.

At ss the measured Dc falls less steeply at each higher VCTRL. If it keeps that shape between the points, the straight line lies above the curve, and the true trim point is at a slightly lower VCTRL than the interpolated one.

## 6 Targets

The locked targets of the elements are compared below with the figures above.

| Target        | Figure                               | Limit         | Corner | Measured | Result |
|---------------|--------------------------------------|---------------|--------|---------:|--------|
| dd_typical    | Dd mean at tt                        | 152 to 168 ps | tt     | 161.5 ps | met    |
| dd_rf         | Dd, magnitude of rise − fall         | under 1 ps    | tt     |  0.06 ps | met    |
| dd_rf         | Dd, magnitude of rise − fall         | under 1 ps    | ss     |  0.06 ps | met    |
| dc_tune_ratio | Dc(1.2 V) / Dc(2.5 V)                | at least 1.8  | tt     |    2.753 | met    |
| dc_tune_ratio | Dc(1.2 V) / Dc(2.5 V)                | at least 1.8  | ss     |    2.673 | met    |
| dc_duty       | Dc, largest magnitude of rise − fall | at most 30 ps | tt     |  5.59 ps | met    |
| dc_duty       | Dc, largest magnitude of rise − fall | at most 30 ps | ss     |  7.61 ps | met    |

Every target in the table is met.

## 7 Sizes

The figures above are for the device sizes below, read from the exported schematics (L = 0.45 um throughout, W summed over the fingers).

| Cell            | Device | Model        | W (um) | Fingers |
|-----------------|--------|--------------|-------:|--------:|
| sds_data_delay  | MP_A   | sg13_hv_pmos |   2.14 |       2 |
| sds_data_delay  | MN_A   | sg13_hv_nmos |   0.76 |       1 |
| sds_data_delay  | MP_AN  | sg13_hv_pmos |   2.14 |       2 |
| sds_data_delay  | MN_AN  | sg13_hv_nmos |   0.76 |       1 |
| sds_data_delay  | MPK_Y  | sg13_hv_pmos |   1.50 |       1 |
| sds_data_delay  | MNK_Y  | sg13_hv_nmos |   0.50 |       1 |
| sds_data_delay  | MPK_YN | sg13_hv_pmos |   1.50 |       1 |
| sds_data_delay  | MNK_YN | sg13_hv_nmos |   0.50 |       1 |
| sds_clock_delay | MP1    | sg13_hv_pmos |   4.68 |       2 |
| sds_clock_delay | MN1    | sg13_hv_nmos |   3.00 |       2 |
| sds_clock_delay | MS1A   | sg13_hv_nmos |   1.35 |       1 |
| sds_clock_delay | MS1B   | sg13_hv_nmos |   1.35 |       1 |
| sds_clock_delay | MP2    | sg13_hv_pmos |   4.68 |       2 |
| sds_clock_delay | MN2    | sg13_hv_nmos |   3.00 |       2 |
| sds_clock_delay | MS2A   | sg13_hv_nmos |   1.35 |       1 |
| sds_clock_delay | MS2B   | sg13_hv_nmos |   1.35 |       1 |
| sds_clock_delay | MDP    | sg13_hv_pmos |   1.20 |       1 |
| sds_clock_delay | MDN    | sg13_hv_nmos |   0.60 |       1 |

Both cells are drawn one stage pitch wide (13.44 um, 28 sites) and one slice high (8.40 um), as spec/sampler.toml sets. The layout generators draw these sizes inside that frame, so the template was not changed.
