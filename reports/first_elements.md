<!-- Written by splitdelay.bench.elements, from `python3 -m splitdelay.bench.elements --report reports/first_elements.md`. Regenerate it, do not edit it. -->

# Extracted delay elements

These are the first figures of the data element sds_data_delay and the clock element sds_clock_delay taken on their extracted netlists, build/extracted/sds_data_delay.spice (sha256 42a187f7f8a9) and build/extracted/sds_clock_delay.spice (sha256 a3b38b0b14cd). The netlists are flat, keep the schematic's port order and carry the wiring capacitance. Their devices are already calls of the kit's sg13_hv_nmos and sg13_hv_pmos subcircuits with pre_layout=0, so they are included unchanged. Each bench is a chain of five elements with a sixth as the load of the fifth tap, and the third element is timed from its A to its Y at half the supply.

Every figure here comes from `make first-elements`, which runs `signoff extract signoff/splitdelay.toml sds_tap sds_data_delay sds_clock_delay` and then `python3 -m splitdelay.bench.elements --report reports/first_elements.md`.

The decks, netlists and ngspice logs of each run are kept in build/bench/elements/CORNER/RUN/.

## 1 Conditions

The two corners below were run, each with the kit's cornerMOShv.lib section.

| Corner | Models | Supply (V) | Temperature (C) |
|--------|--------|-----------:|----------------:|
| tt     | mos_tt |        3.3 |              27 |
| ss     | mos_ss |        3.0 |             125 |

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
| tt     |     160.8 |     160.8 |     160.8 |            +0.05 |
| ss     |     235.1 |     235.1 |     235.1 |            +0.05 |

## 3 Clock element

Dc is measured in the same way at each VCTRL point.

| Corner | VCTRL (V) | Rise (ps) | Fall (ps) | Mean (ps) | Rise − fall (ps) |
|--------|----------:|----------:|----------:|----------:|-----------------:|
| tt     |      1.20 |     390.2 |     395.7 |     393.0 |            -5.48 |
| tt     |      1.65 |     204.8 |     206.7 |     205.7 |            -1.94 |
| tt     |      1.80 |     182.3 |     183.7 |     183.0 |            -1.38 |
| tt     |      1.95 |     167.2 |     168.2 |     167.7 |            -0.95 |
| tt     |      2.50 |     142.0 |     142.1 |     142.0 |            -0.10 |
| ss     |      1.20 |     557.5 |     565.0 |     561.2 |            -7.52 |
| ss     |      1.65 |     290.1 |     292.3 |     291.2 |            -2.12 |
| ss     |      1.80 |     260.1 |     261.5 |     260.8 |            -1.33 |
| ss     |      1.95 |     240.8 |     241.5 |     241.1 |            -0.76 |
| ss     |      2.50 |     209.3 |     209.1 |     209.2 |            +0.24 |

The summary below takes the tuning ratio from the means at 1.2 V and 2.5 V, and the slope from the means at 1.65 V and 1.95 V, given per 0.15 V.

| Corner | Dc(1.2 V) / Dc(2.5 V) | Largest rise − fall (ps) | At VCTRL (V) | Slope at 1.8 V (ps per 0.15 V) |
|--------|----------------------:|-------------------------:|-------------:|-------------------------------:|
| tt     |                 2.767 |                    -5.48 |         1.20 |                          -19.0 |
| ss     |                 2.683 |                    -7.52 |         1.20 |                          -25.0 |

## 4 Time step

The tt data bench was run again with the maximum step halved to 1 ps.

| Maximum step (ps) | Rise (ps) | Fall (ps) | Mean (ps) | Rise − fall (ps) |
|------------------:|----------:|----------:|----------:|-----------------:|
|                 2 |    160.81 |    160.76 |    160.78 |            +0.05 |
|                 1 |    160.81 |    160.76 |    160.78 |            +0.05 |

Halving the step moves the mean by -0.002 ps and rise − fall by +0.004 ps.

## 5 Trim point

At tt the trim asks for Dc = Dd + 20 ps = 180.8 ps. Interpolating linearly between the measured points at 1.8 V and 1.95 V puts it at VCTRL = 1.822 V, inside the window of 1.65 to 1.95 V.

The measured Dc falls less steeply at each higher VCTRL. If it keeps that shape between the points, the straight line lies above the curve, and the true trim point is at a lower VCTRL than the interpolated one.

## 6 Targets

The locked targets of the elements are compared below with the figures above.

| Target        | Figure                               | Limit         | Corner | Measured | Result |
|---------------|--------------------------------------|---------------|--------|---------:|--------|
| dd_typical    | Dd mean at tt                        | 152 to 168 ps | tt     | 160.8 ps | met    |
| dd_rf         | Dd, magnitude of rise − fall         | under 1 ps    | tt     |  0.05 ps | met    |
| dd_rf         | Dd, magnitude of rise − fall         | under 1 ps    | ss     |  0.05 ps | met    |
| dc_tune_ratio | Dc(1.2 V) / Dc(2.5 V)                | at least 1.8  | tt     |    2.767 | met    |
| dc_tune_ratio | Dc(1.2 V) / Dc(2.5 V)                | at least 1.8  | ss     |    2.683 | met    |
| dc_duty       | Dc, largest magnitude of rise − fall | at most 30 ps | tt     |  5.48 ps | met    |
| dc_duty       | Dc, largest magnitude of rise − fall | at most 30 ps | ss     |  7.52 ps | met    |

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
