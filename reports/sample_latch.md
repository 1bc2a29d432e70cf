<!-- Written by splitdelay.bench.latch, from `python3 -m splitdelay.bench.latch --netlists build/extracted --out build/bench/latch --report reports/sample_latch.md -j 8`. Regenerate it, do not edit it. -->

# Sampling latch flip offset

The sampling latch sds_sample_latch is a differential regenerative latch. It follows D and D_N while CK is low, decides on the rising edge of CK and holds the decision on Q while CK is high. The figures below place that decision in time for rising and falling data, whose offsets must agree so that both data edges are sampled at the same instant.

Every figure here comes from `python3 -m splitdelay.bench.latch --netlists build/extracted --out build/bench/latch --report reports/sample_latch.md -j 8`, on the netlists in build/extracted listed in section 7.

The decks, netlists and ngspice logs of each run are kept in build/bench/latch/CORNER/EDGE_LOADS/RUN/.

## 1 Conditions

The sign-off corners below were run, each with the kit's cornerMOShv.lib section and its own VCTRL.

| Corner | Models | Supply (V) | Temperature (C) | VCTRL (V) |
|--------|--------|-----------:|----------------:|----------:|
| tt     | mos_tt |        3.3 |              27 |      1.82 |
| ss     | mos_ss |        3.0 |             125 |      1.84 |

The data comes from ideal complementary sources with 50 ps edges through two sds_data_delay elements in series. The second element's Y and Y_N drive D and D_N and a third data element, the tap's own load. The clock is an ideal edge through two sds_clock_delay elements at the corner's VCTRL, and the second element's Y drives CK, a third clock element and a deskew-latch clock pin. Q carries none or two deskew-latch data pins. The pins are modelled as the gates below, l = 0.45 um, with source, drain and bulk on their rails.

| Load                   | nmos W (um) | pmos W (um) |
|------------------------|------------:|------------:|
| deskew latch clock pin |         0.3 |         0.6 |
| deskew latch data pin  |         0.5 |         1.0 |

The clock source edge starts at 400 ps in every run, and only the data source edge is moved. Q is read at 3400 ps, at least 2000 ps after CK crosses half the supply. Q above 60% of the supply is read as high and below 40% as low, and a run whose Q lies in between fails. The transient has a maximum step of 1 ps, and every ngspice run uses one thread.

## 2 Flip offset

The offset is the time at which D and D_N cross at the latch pins minus the time at which CK rises through half the supply at its pin, both taken with .meas. A positive offset means that data arriving after CK is still taken.

Each offset is found by bisection of the data source edge from 300 ps before to 500 ps after the clock source edge. Both ends are run first, and a bracket whose ends give the same Q fails. The 800 ps bracket is then halved 13 times, to 0.098 ps, within the 0.1 ps resolution. The offset is the mean of the pin offsets of the two runs that bound the final bracket (the early and late runs below), and those two must lie within 0.2 ps of each other. The table gives the starting bracket as pin offsets, and the transients include both ends.

| Corner | Data edge | Q loads | Bracket (ps) | Early run (ps) | Late run (ps) | Flip offset (ps) | Transients |
|--------|-----------|--------:|-------------:|---------------:|--------------:|-----------------:|-----------:|
| tt     | rise      |       0 | -412 to +388 |         +33.63 |        +33.73 |           +33.68 |         15 |
| tt     | rise      |       2 | -412 to +388 |         +33.53 |        +33.63 |           +33.58 |         15 |
| tt     | fall      |       0 | -412 to +388 |         +33.57 |        +33.67 |           +33.62 |         15 |
| tt     | fall      |       2 | -412 to +388 |         +33.57 |        +33.67 |           +33.62 |         15 |
| ss     | rise      |       0 | -443 to +357 |         +35.11 |        +35.21 |           +35.16 |         15 |
| ss     | rise      |       2 | -443 to +357 |         +35.01 |        +35.11 |           +35.06 |         15 |
| ss     | fall      |       0 | -443 to +357 |         +34.94 |        +35.04 |           +34.99 |         15 |
| ss     | fall      |       2 | -443 to +357 |         +34.94 |        +35.04 |           +34.99 |         15 |

## 3 Rise and fall

The magnitude of rise − fall must stay under 1 ps, which is 5% of the 20 ps sample spacing. Each offset lies within 0.05 ps of the flip it bounds, so the difference is known to 0.1 ps.

| Corner | Q loads | Rise (ps) | Fall (ps) | Rise − fall (ps) | Result |
|--------|--------:|----------:|----------:|-----------------:|--------|
| tt     |       0 |    +33.68 |    +33.62 |            +0.06 | met    |
| tt     |       2 |    +33.58 |    +33.62 |            -0.04 | met    |
| ss     |       0 |    +35.16 |    +34.99 |            +0.17 | met    |
| ss     |       2 |    +35.06 |    +34.99 |            +0.07 | met    |

## 4 Load on Q

The table gives the move of the flip offset from 0 to 2 loads on Q. Like rise − fall, each move is known to 0.1 ps.

| Corner | Data edge | 0 loads (ps) | 2 loads (ps) | 2 − 0 (ps) |
|--------|-----------|-------------:|-------------:|-----------:|
| tt     | rise      |       +33.68 |       +33.58 |      -0.10 |
| tt     | fall      |       +33.62 |       +33.62 |      +0.00 |
| ss     | rise      |       +35.16 |       +35.06 |      -0.10 |
| ss     | fall      |       +34.99 |       +34.99 |      +0.00 |

## 5 Sweep cross-check

At tt with rising data and 0 loads on Q, the data source edge was also swept in 1 ps steps, from 5 ps before to 5 ps after the middle of the final bracket. The runs are listed below, with the source edge given from the clock source edge.

| Data source edge (ps) | Pin offset (ps) | Q (V) | Q read as |
|----------------------:|----------------:|------:|-----------|
|               +140.36 |          +28.68 |  3.30 | high      |
|               +141.36 |          +29.68 |  3.30 | high      |
|               +142.36 |          +30.68 |  3.30 | high      |
|               +143.36 |          +31.68 |  3.30 | high      |
|               +144.36 |          +32.68 |  3.30 | high      |
|               +145.36 |          +33.68 |  0.00 | low       |
|               +146.36 |          +34.68 |  0.00 | low       |
|               +147.36 |          +35.68 |  0.00 | low       |
|               +148.36 |          +36.68 |  0.00 | low       |
|               +149.36 |          +37.68 |  0.00 | low       |
|               +150.36 |          +38.68 |  0.00 | low       |

The sweep flips once, and its flip is taken as the mean of the pin offsets of the two runs either side, +33.18 ps. The bisection gave +33.68 ps, so the two differ by -0.50 ps against a limit of at most 1 ps. The middle run of the sweep lies on the bisected flip, so methods that agree differ by about half a sweep step.

## 6 Time step

At the same point the flip was bisected again at 0.01 ps resolution, from 0.25 ps before to 0.25 ps after the final bracket of section 2, once with a maximum step of 1 ps and once with 0.5 ps.

| Maximum step (ps) | Early run (ps) | Late run (ps) | Flip offset (ps) | Transients |
|------------------:|---------------:|--------------:|-----------------:|-----------:|
|                 1 |        +33.633 |       +33.643 |          +33.638 |          8 |
|               0.5 |        +33.640 |       +33.650 |          +33.645 |          8 |

Halving the step moves the flip by +0.007 ps against a limit of under 0.02 ps.

## 7 Netlists

Every cell was taken from build/extracted. The netlists already call the kit's subcircuits and are included unchanged.

| Cell             | Netlist                                | sha256       | Rewritten M lines |
|------------------|----------------------------------------|--------------|------------------:|
| sds_data_delay   | build/extracted/sds_data_delay.spice   | 6a0f5fa81a10 |                 0 |
| sds_clock_delay  | build/extracted/sds_clock_delay.spice  | b812d3703ead |                 0 |
| sds_sample_latch | build/extracted/sds_sample_latch.spice | cac237967c76 |                 0 |

## 8 Run

The study ran 147 transients with 8 workers in 5 min 48 s of wall time. Each bisection runs its transients one after another, and the bisections run side by side.

## 9 Targets

The figures above are compared below with their limits.

| Target      | Figure                                          | Limit         | Point               | Measured | Result |
|-------------|-------------------------------------------------|---------------|---------------------|---------:|--------|
| latch_rf    | flip offset, magnitude of rise − fall           | under 1 ps    | tt, 0 Q loads       |  0.06 ps | met    |
| latch_rf    | flip offset, magnitude of rise − fall           | under 1 ps    | tt, 2 Q loads       |  0.04 ps | met    |
| latch_rf    | flip offset, magnitude of rise − fall           | under 1 ps    | ss, 0 Q loads       |  0.17 ps | met    |
| latch_rf    | flip offset, magnitude of rise − fall           | under 1 ps    | ss, 2 Q loads       |  0.07 ps | met    |
| sweep_match | sweep flip against bisection, magnitude         | at most 1 ps  | tt, rise, 0 Q loads |  0.50 ps | met    |
| step_move   | move of the flip on halving the step, magnitude | under 0.02 ps | tt, rise, 0 Q loads | 0.007 ps | met    |

Every target in the table is met.
