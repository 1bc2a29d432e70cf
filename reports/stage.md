<!-- Written by splitdelay.bench.stage, from `python3 -m splitdelay.bench.stage --netlists build/extracted --out build/bench/stage --report reports/stage.md`. Regenerate it, do not edit it. -->

# Stage array trim and flip offsets

The stage array sds_stage4 holds 4 stage columns and a dummy column. Stage i samples data tap D_i with clock tap CK_i, so stage i+1 samples Δt = Dc − Dd after stage i. This bench trims VCTRL on the tap arrivals, then finds the data offset at which each stage's latch flips for both data edges, and gives the spacing figures of the array. It gates nothing.

Every figure here comes from `python3 -m splitdelay.bench.stage --netlists build/extracted --out build/bench/stage --report reports/stage.md`, on the netlists in build/extracted listed in section 9.

The decks, netlists and ngspice logs of each run are kept in build/bench/stage/CORNER/, in trim_NN/, open/, spacing/STAGE_EDGE/TRIAL/ and second/STAGE_EDGE/TRIAL/.

## 1 Conditions

The corners below were run, each with the kit's cornerMOShv.lib section. The VCTRL in the table is the corner's, at which the trim starts.

| Corner | Models | Supply (V) | Temperature (C) | VCTRL (V) |
|--------|--------|-----------:|----------------:|----------:|
| tt     | mos_tt |        3.3 |              27 |      1.82 |
| ss     | mos_ss |        3.0 |             125 |      1.84 |

D and D_N come from ideal complementary ramps of 50 ps from 0 to 100% through one sds_data_delay, which stands in for the receiver, and its Y and Y_N drive the array's D and D_N. CLK comes from an ideal ramp of the same slew through one sds_clock_delay at the same VCTRL, which stands in for the clock buffer. Source times below are the ramps' 50% points, and the clock ramp is at 150 ps in every run.

In each trim transient CLK rises, falls 2400 ps later and rises again 4000 ps after its first edge. A rising data edge follows the first rising clock edge by 400 ps and a falling one follows the second by as much, and the transient stops at 6400.37 ps. Every latch then holds the level that the data edge leaves, as the latches of the earlier stages do when a later stage flips.

Each trial carries one clock edge and one data edge. The storage nodes' difference v(S) − v(S_N) of latch i is read a fixed time after CK_i crosses half the supply in the trial itself, 500 ps at tt and 700 ps at ss. Q_i is read a fixed time after CK_i rose in the trim's last transient, 1500 ps at tt and 2000 ps at ss, and the trial stops 10.37 ps later, so trials of later stages run longer.

Every transient has a maximum step of 5 ps and uses KLU (.options klu), and every ngspice run uses one thread.

## 2 Trim

Each trim transient measures the arrival of every clock tap (CK_i rising through half the supply) and every data tap (the crossing of D_i and D_i_N) for both data edges. Its tap-arrival Δt_i is (CK_i+1 − CK_i) − (D_i+1 − D_i) for i = 0 to 2, and the trim's figure is the mean over i and both edges. VCTRL starts at the corner's value, the second point comes from a slope of -127 ps/V, and the secant method moves it on until the mean lies within 0.2 ps of 20 ps, inside 1.2 to 2.5 V and in at most 6 transients. The transients are listed below.

| Corner | Transient | VCTRL (V) | Δt rise (ps) | Δt fall (ps) | Mean Δt (ps) | Core time (s) |
|--------|----------:|----------:|-------------:|-------------:|-------------:|--------------:|
| tt     |         0 |    1.8200 |        23.35 |        23.21 |       23.279 |          27.7 |
| tt     |         1 |    1.8458 |        20.44 |        20.32 |       20.377 |          33.8 |
| tt     |         2 |    1.8492 |        20.06 |        19.95 |       20.007 |          36.7 |
| ss     |         0 |    1.8400 |        24.30 |        23.81 |       24.054 |          30.2 |
| ss     |         1 |    1.8719 |        20.00 |        19.55 |       19.776 |          31.8 |
| ss     |         2 |    1.8702 |        20.22 |        19.77 |       19.994 |          37.8 |

The trimmed VCTRL is the last transient's, and the table compares it with the corner's VCTRL.

| Corner | Corner VCTRL (V) | Trimmed VCTRL (V) | Trimmed − corner (V) | Transients |
|--------|-----------------:|------------------:|---------------------:|-----------:|
| tt     |             1.82 |            1.8492 |              +0.0292 |          3 |
| ss     |             1.84 |            1.8702 |              +0.0302 |          3 |

## 3 Tap arrivals

The table gives the trim's last transient. Data after clock is D_i's crossing less CK_i, and the bench fails when it leaves the window of 100 to 2000 ps at any tap of any trim transient.

| Corner | Tap | CK_i (ps) | Rising data after clock (ps) | Falling data after clock (ps) |
|--------|----:|----------:|-----------------------------:|------------------------------:|
| tt     |   0 |     505.5 |                        299.9 |                         300.0 |
| tt     |   1 |     695.5 |                        280.3 |                         280.4 |
| tt     |   2 |     886.3 |                        260.1 |                         260.3 |
| tt     |   3 |    1077.4 |                        239.7 |                         240.1 |
| ss     |   0 |     645.5 |                        273.4 |                         273.0 |
| ss     |   1 |     916.6 |                        253.4 |                         253.2 |
| ss     |   2 |    1188.4 |                        233.0 |                         233.3 |
| ss     |   3 |    1460.2 |                        212.7 |                         213.7 |

The tap-arrival Δt_i at the trimmed VCTRL are these.

| Corner |  i | Rising data Δt_i (ps) | Falling data Δt_i (ps) |
|--------|---:|----------------------:|-----------------------:|
| tt     |  0 |                +19.63 |                 +19.54 |
| tt     |  1 |                +20.22 |                 +20.09 |
| tt     |  2 |                +20.35 |                 +20.22 |
| tt     | Dc |                190.57 |                        |
| ss     |  0 |                +20.03 |                 +19.82 |
| ss     |  1 |                +20.36 |                 +19.86 |
| ss     |  2 |                +20.27 |                 +19.62 |
| ss     | Dc |                271.53 |                        |

Row Dc gives the mean clock tap spacing, CK_i+1 − CK_i.

## 4 Flip offsets

Each stage is stepped for both data edges at the trimmed VCTRL. A trial's offset is the crossing of D and D_N at the array's pins less the time CLK rises through half the supply at its pin. The offset from D is taken from D's own half-supply crossing instead, and the latch's own offset is D_i's crossing less CK_i, at the tap.

Q_i is read as high above 60% of the supply and as low below 40%, and v(S) − v(S_N) at that time must agree with it. Between the two shares the sign of v(S) − v(S_N) decides, unless it is within 5% of the supply, where the trial fails.

The first bracket of a boundary is centred on the data source time that brings the data to tap i the latch's own offset after CK_i, from the trim's tap arrivals, and reaches 5 ps either side. Its two ends run first. A bracket whose ends give the same bit is moved 10 ps on the side the bits point to, at most 3 times. Each step after that runs two trials 0.1 ps apart around the zero of v(S) − v(S_N), found by the secant method between the bracket's ends and kept inside them. An end kept twice running counts half, and an end whose difference still leans against its bit by less than 0.1 V counts as lying on the flip, since it has barely begun to regenerate. When the two bits differ the flip is found, and otherwise the pair's nearer trial closes the bracket. A boundary has at most 4 steps. The flip offset is the mean of the offsets of the two trials that bound it, which must lie within 0.1 ps and 0.02 ps of measure noise of each other.

| Corner | Stage | Data edge | Offset (ps) | Offset from D (ps) | Latch's own offset (ps) | Flip − centre (ps) | Widenings | Steps | Transients |
|--------|------:|-----------|------------:|-------------------:|------------------------:|-------------------:|----------:|------:|-----------:|
| tt     |     0 | rise      |      +66.73 |             +64.00 |                  +35.82 |              +0.58 |         0 |     3 |          8 |
| tt     |     1 | rise      |      +84.82 |             +82.10 |                  +35.38 |              -0.95 |         0 |     3 |          8 |
| tt     |     2 | rise      |     +103.52 |            +100.79 |                  +35.43 |              -2.47 |         0 |     3 |          8 |
| tt     |     3 | rise      |     +122.01 |            +119.27 |                  +35.03 |              -4.33 |         0 |     2 |          6 |
| tt     |     0 | fall      |      +66.94 |             +67.98 |                  +36.17 |              +0.38 |         0 |     3 |          8 |
| tt     |     1 | fall      |      +84.70 |             +85.75 |                  +35.78 |              -1.39 |         0 |     3 |          8 |
| tt     |     2 | fall      |     +102.94 |            +103.99 |                  +35.86 |              -3.24 |         0 |     3 |          8 |
| tt     |     3 | fall      |     +120.93 |            +121.98 |                  +35.40 |              -5.48 |         1 |     2 |          7 |
| ss     |     0 | rise      |      +74.58 |             +73.13 |                  +39.23 |              +0.63 |         0 |     2 |          6 |
| ss     |     1 | rise      |      +93.38 |             +91.93 |                  +38.92 |              -0.61 |         0 |     2 |          6 |
| ss     |     2 | rise      |     +112.46 |            +111.02 |                  +39.00 |              -1.89 |         0 |     1 |          4 |
| ss     |     3 | rise      |     +131.11 |            +129.66 |                  +38.34 |              -3.51 |         0 |     2 |          6 |
| ss     |     0 | fall      |      +74.44 |             +73.71 |                  +39.50 |              -0.30 |         0 |     2 |          6 |
| ss     |     1 | fall      |      +92.89 |             +92.16 |                  +39.51 |              -1.67 |         0 |     1 |          4 |
| ss     |     2 | fall      |     +111.17 |            +110.44 |                  +39.52 |              -3.26 |         0 |     2 |          6 |
| ss     |     3 | fall      |     +129.08 |            +128.36 |                  +38.93 |              -4.95 |         0 |     1 |          4 |

Column Flip − centre gives the flip's data source time less the centre of its first bracket. It moves by -1.79 ps at tt and -1.47 ps at ss a stage, the mean over both edges, because the stepped Δt differs from the tap-arrival Δt on which the brackets are centred (section 5).

The latch's own offset, averaged over the stages, is compared below with the value the brackets were centred on (LATCH_OFFSET_PS in splitdelay.bench.stage).

| Corner | Data edge | Centred on (ps) | Found, mean (ps) |
|--------|-----------|----------------:|-----------------:|
| tt     | rise      |          +35.40 |           +35.41 |
| tt     | fall      |          +35.80 |           +35.81 |
| ss     | rise      |          +38.80 |           +38.87 |
| ss     | fall      |          +39.30 |           +39.36 |

Rise − fall of each stage's offset is given below, from the crossing and from D's own crossing.

| Corner | Stage | From the crossing (ps) | From D (ps) |
|--------|------:|-----------------------:|------------:|
| tt     |     0 |                  -0.21 |       -3.98 |
| tt     |     1 |                  +0.12 |       -3.65 |
| tt     |     2 |                  +0.58 |       -3.20 |
| tt     |     3 |                  +1.08 |       -2.71 |
| ss     |     0 |                  +0.14 |       -0.58 |
| ss     |     1 |                  +0.49 |       -0.22 |
| ss     |     2 |                  +1.30 |       +0.58 |
| ss     |     3 |                  +2.02 |       +1.29 |

## 5 Spacing

The stepped Δt_i is offset_i+1 − offset_i for each data edge, and it is compared with the tap-arrival Δt_i of the trim's last transient for the same edge, taken with every latch holding. One more transient at the trimmed VCTRL takes the tap arrivals with every latch open, and the last column gives those. In it the data rises at 150 ps and falls at 4500 ps, and CLK rises at 1650 ps, falls at 3000 ps and rises again at 6000 ps, so that each data edge has passed every tap before the clock edge after it leaves the clock buffer. When a stage flips, the latches of the earlier stages hold and those of the later ones are still open.

| Corner | i | Data edge | Stepped Δt_i (ps) | Tap-arrival Δt_i (ps) | Stepped − tap arrival (ps) | Tap arrival, latches open (ps) |
|--------|--:|-----------|------------------:|----------------------:|---------------------------:|-------------------------------:|
| tt     | 0 | rise      |            +18.10 |                +19.63 |                      -1.53 |                         +16.78 |
| tt     | 1 | rise      |            +18.70 |                +20.22 |                      -1.52 |                         +16.27 |
| tt     | 2 | rise      |            +18.48 |                +20.35 |                      -1.86 |                         +16.20 |
| tt     | 0 | fall      |            +17.76 |                +19.54 |                      -1.78 |                         +16.95 |
| tt     | 1 | fall      |            +18.24 |                +20.09 |                      -1.85 |                         +16.43 |
| tt     | 2 | fall      |            +17.98 |                +20.22 |                      -2.24 |                         +16.43 |
| ss     | 0 | rise      |            +18.80 |                +20.03 |                      -1.23 |                         +16.70 |
| ss     | 1 | rise      |            +19.08 |                +20.36 |                      -1.27 |                         +15.96 |
| ss     | 2 | rise      |            +18.64 |                +20.27 |                      -1.63 |                         +15.82 |
| ss     | 0 | fall      |            +18.45 |                +19.82 |                      -1.37 |                         +16.86 |
| ss     | 1 | fall      |            +18.28 |                +19.86 |                      -1.58 |                         +16.08 |
| ss     | 2 | fall      |            +17.92 |                +19.62 |                      -1.70 |                         +16.02 |

## 6 Figures

The bench prints these figures under the names of the specification's spacing rows. Those rows bind the macro sds_sampler8, not this array, so the table only compares the array's figures with their bounds. Percentages are of 20 ps. offset_rf_ps is the largest rise − fall offset in ps and has no row.

| Corner | Figure                 |  Value | Bound          | Against the bound |
|--------|------------------------|-------:|----------------|-------------------|
| tt     | spacing.dt_mean_ps     | 18.211 | 19 to 21 ps    | outside           |
| tt     | spacing.dt_error_pct   | 11.185 | at most 10 %   | outside           |
| tt     | spacing.dt_rf_pct      |  2.517 | at most 5 %    | within            |
| tt     | spacing.offset_rf_pct  |  5.408 | at most 5 %    | outside           |
| tt     | spacing.offset_rf_ps   | 1.0816 | no row         |                   |
| tt     | spacing.dt_min_ps      | 17.763 | at least 0 ps  | within            |
| tt     | spacing.dt_tap_diff_ps | 2.2367 | at most 1 ps   | outside           |
| tt     | spacing.vctrl_v        | 1.8492 | 1.2 to 2.5 V   | within            |
| tt     | spacing.vctrl_offset_v | 0.0292 | at most 0.03 V | within            |
| ss     | spacing.dt_mean_ps     | 18.529 | 19 to 21 ps    | outside           |
| ss     | spacing.dt_error_pct   | 10.405 | at most 10 %   | outside           |
| ss     | spacing.dt_rf_pct      | 4.0277 | at most 5 %    | within            |
| ss     | spacing.offset_rf_pct  | 10.117 | at most 5 %    | outside           |
| ss     | spacing.offset_rf_ps   | 2.0235 | no row         |                   |
| ss     | spacing.dt_min_ps      | 17.919 | at least 0 ps  | within            |
| ss     | spacing.dt_tap_diff_ps | 1.6979 | at most 1 ps   | outside           |
| ss     | spacing.vctrl_v        | 1.8702 | 1.2 to 2.5 V   | within            |
| ss     | spacing.vctrl_offset_v | 0.0302 | at most 0.03 V | outside           |

This bench does not give spacing.dt_untrimmed_pct.

## 7 Second method

Stage 1 with rising data was also bisected on the bit alone, from the same first bracket, 7 times to 0.078 ps, side by side with the secant searches. Its offset is the mean of the two bounding trials' offsets, and it must agree with the secant's within 0.1 ps.

| Corner | Bisection (ps) | Secant (ps) | Bisection − secant (ps) | Transients | Result |
|--------|---------------:|------------:|------------------------:|-----------:|--------|
| tt     |         +84.80 |      +84.82 |                  -0.023 |          9 | agree  |
| ss     |         +93.40 |      +93.38 |                  +0.021 |          9 | agree  |

## 8 Second bench

A second bench of six extracted stages, written apart from the project's own (design review T1, T4 and T5), gave the figures below at tt 27 C unless noted. Its stages are set beside this array's stages of the same number, both counted from 0. Where the two differ by more than 0.5 ps (a VCTRL through 127 ps/V), the reason follows the table.

| Figure                                                 | This bench | Second bench | Difference |
|--------------------------------------------------------|-----------:|-------------:|-----------:|
| Δt at the corner's VCTRL, tt                           |  +23.28 ps |    +27.70 ps |      -4.42 |
| Trimmed VCTRL, tt                                      |    1.849 V |      1.890 V |     -0.041 |
| Rise − fall offset from the crossing, stage 1, tt      |   +0.12 ps |     -0.35 ps |      +0.47 |
| Rise − fall offset from the crossing, stage 2, tt      |   +0.58 ps |     -0.51 ps |      +1.09 |
| Rise − fall offset from the crossing, stage 3, tt      |   +1.08 ps |     -0.67 ps |      +1.75 |
| Rise − fall offset from the crossing, stage 4, tt      |       none |     -0.90 ps |       none |
| Stepped less tap-arrival Δt, latches open, mean, tt    |   +1.70 ps |     +1.50 ps |      +0.20 |
| Stepped less tap-arrival Δt, latches holding, mean, tt |   -1.80 ps |     +1.50 ps |      -3.30 |
| Δt at the corner's VCTRL, ss                           |  +24.05 ps |    +25.40 ps |      -1.35 |
| Stepped less tap-arrival Δt, latches open, mean, ss    |   +2.29 ps |     +1.90 ps |      +0.39 |
| Stepped less tap-arrival Δt, latches holding, mean, ss |   -1.47 ps |     +1.90 ps |      -3.37 |

Δt at the corner's VCTRL, tt: The second bench wired its six stages as the router wires blocks/sampler8_pnr, and this array is wired by the tiler, so every tap carries other wire. The second bench's netlists are not held here, so the share of each cause was not measured.
Trimmed VCTRL, tt: The trim follows from the Δt at the corner's VCTRL, in the first row.
Rise − fall offset from the crossing, stage 2, tt: Both benches find the rise − fall offset growing along the chain, by +0.43 ps a stage here and -0.18 ps there, which fits each data element adding its own imbalance under its tap load. The second bench wired its six stages as the router wires blocks/sampler8_pnr, and this array is wired by the tiler, so every tap carries other wire. The second bench's netlists are not held here, so the share of each cause was not measured.
Rise − fall offset from the crossing, stage 3, tt: Both benches find the rise − fall offset growing along the chain, by +0.43 ps a stage here and -0.18 ps there, which fits each data element adding its own imbalance under its tap load. The second bench wired its six stages as the router wires blocks/sampler8_pnr, and this array is wired by the tiler, so every tap carries other wire. The second bench's netlists are not held here, so the share of each cause was not measured.
Stepped less tap-arrival Δt, latches holding, mean, tt: The second bench took its tap arrivals with the latches transparent, and this row takes them with every latch holding, as the trim does.
Δt at the corner's VCTRL, ss: The second bench ran ss at 3.3 V and 27 C, and this corner is 3.0 V and 125 C. The second bench wired its six stages as the router wires blocks/sampler8_pnr, and this array is wired by the tiler, so every tap carries other wire. The second bench's netlists are not held here, so the share of each cause was not measured.
Stepped less tap-arrival Δt, latches holding, mean, ss: The second bench ran ss at 3.3 V and 27 C, and this corner is 3.0 V and 125 C. The second bench took its tap arrivals with the latches transparent, and this row takes them with every latch holding, as the trim does.

## 9 Netlists

Every cell was taken from build/extracted. The netlists already call the kit's subcircuits and are included unchanged.

| Cell            | Netlist                               | sha256       | Rewritten M lines |
|-----------------|---------------------------------------|--------------|------------------:|
| sds_stage4      | build/extracted/sds_stage4.spice      | 1d17829d0791 |                 0 |
| sds_data_delay  | build/extracted/sds_data_delay.spice  | 6a0f5fa81a10 |                 0 |
| sds_clock_delay | build/extracted/sds_clock_delay.spice | b812d3703ead |                 0 |

## 10 Run

Core time is the sum of the wall times of a part's ngspice runs, each on one core.

| Corner | Part    | Transients | Core minutes |
|--------|---------|-----------:|-------------:|
| tt     | trim    |          3 |          1.6 |
| tt     | open    |          1 |          0.7 |
| tt     | spacing |         61 |         16.1 |
| tt     | second  |          9 |          2.1 |
| ss     | trim    |          3 |          1.7 |
| ss     | open    |          1 |          0.7 |
| ss     | spacing |         42 |         14.0 |
| ss     | second  |          9 |          2.5 |

One trial took 15.8 s at tt and 20.0 s at ss of core time on average. The study ran with 8 workers in 7 min 20 s of wall time, the corners side by side.
