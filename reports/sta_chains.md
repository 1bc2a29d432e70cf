<!-- Written by splitdelay.sta, from `python3 -m splitdelay.sta --out build/sta --report reports/sta_chains.md`. Regenerate it, do not edit it. -->

# OpenSTA against ngspice on the row cells

OpenSTA 3.1.0 reads lib/splitdelay_tt.lib (sha256 1a08f0c09105) and lib/splitdelay_ss.lib (sha256 ebbb4ee1a70c). ngspice runs the extracted netlists build/extracted/sds_data_delay.spice (sha256 6a0f5fa81a10) and build/extracted/sds_clock_delay.spice (sha256 b812d3703ead), which carry their wiring resistance and capacitance, on one thread with KLU and a 5 ps maximum step. Every ngspice source gives the library's input edge, the [models] waveform of signoff/splitdelay.toml, scaled to a 60 ps 20% to 80% time.

## 1 Chains

A source with 60 ps edges drives one element, which drives 5 timed elements and one more element as the load of the last. Each edge is timed from the 50% crossing of the first timed element's A to the 50% crossings of the last one's outputs. OpenSTA reads the timed elements and the load element as a Verilog netlist. Each of its input ports is launched at the arrival and with the 20% to 80% transition that ngspice gives at the matching pin of the first timed element. The bound is 5% of the ngspice delay.

| Corner | Chain | Edge of A | Output | ngspice (ps) | OpenSTA (ps) | Difference (ps) | Difference (%) | Within bound |
|--------|-------|-----------|--------|-------------:|-------------:|----------------:|---------------:|--------------|
| tt     | data  | rise      | Y      |       581.71 |       604.83 |          +23.12 |          +3.98 | yes          |
| tt     | data  | rise      | Y_N    |       585.10 |       607.16 |          +22.06 |          +3.77 | yes          |
| tt     | data  | fall      | Y      |       580.88 |       605.21 |          +24.33 |          +4.19 | yes          |
| tt     | data  | fall      | Y_N    |       579.15 |       602.28 |          +23.13 |          +3.99 | yes          |
| tt     | clock | rise      | Y      |       850.46 |       881.67 |          +31.21 |          +3.67 | yes          |
| tt     | clock | fall      | Y      |       813.73 |       806.20 |           -7.53 |          -0.93 | yes          |
| ss     | data  | rise      | Y      |       855.33 |       881.92 |          +26.59 |          +3.11 | yes          |
| ss     | data  | rise      | Y_N    |       857.71 |       884.87 |          +27.16 |          +3.17 | yes          |
| ss     | data  | fall      | Y      |       855.97 |       885.38 |          +29.41 |          +3.44 | yes          |
| ss     | data  | fall      | Y_N    |       856.05 |       881.33 |          +25.28 |          +2.95 | yes          |
| ss     | clock | rise      | Y      |      1190.96 |      1230.94 |          +39.97 |          +3.36 | yes          |
| ss     | clock | fall      | Y      |      1153.48 |      1142.76 |          -10.72 |          -0.93 | yes          |

## 2 Skewed inputs

One sds_data_delay has A and A_N driven from sources with 60 ps edges, one of them 40 ps behind the other. Y and Y_N each carry the Liberty capacitance of sds_data_delay pin A plus sds_sample_latch pin D. Each output's arrival is timed from the earlier input's 50% crossing. The bound is 5% of the ngspice figure or 2 ps, whichever is larger.

| Corner | Load (fF) |
|--------|----------:|
| tt     |    12.447 |
| ss     |    11.970 |

| Corner | Case           | Edge of A | Output | ngspice (ps) | OpenSTA (ps) | Difference (ps) | Difference (%) | Within bound |
|--------|----------------|-----------|--------|-------------:|-------------:|----------------:|---------------:|--------------|
| tt     | A_N 40 ps late | rise      | Y      |       165.12 |       176.37 |          +11.25 |          +6.81 | no           |
| tt     | A_N 40 ps late | rise      | Y_N    |       160.90 |       143.57 |          -17.33 |         -10.77 | no           |
| tt     | A_N 40 ps late | fall      | Y      |       167.54 |       182.94 |          +15.40 |          +9.19 | no           |
| tt     | A_N 40 ps late | fall      | Y_N    |       149.14 |       137.14 |          -12.00 |          -8.05 | no           |
| tt     | A 40 ps late   | rise      | Y      |       148.52 |       136.37 |          -12.15 |          -8.18 | no           |
| tt     | A 40 ps late   | rise      | Y_N    |       168.34 |       183.57 |          +15.23 |          +9.05 | no           |
| tt     | A 40 ps late   | fall      | Y      |       160.43 |       142.94 |          -17.49 |         -10.90 | no           |
| tt     | A 40 ps late   | fall      | Y_N    |       165.99 |       177.14 |          +11.15 |          +6.72 | no           |
| ss     | A_N 40 ps late | rise      | Y      |       217.63 |       230.76 |          +13.13 |          +6.04 | no           |
| ss     | A_N 40 ps late | rise      | Y_N    |       209.65 |       195.11 |          -14.54 |          -6.93 | no           |
| ss     | A_N 40 ps late | fall      | Y      |       220.95 |       234.08 |          +13.13 |          +5.94 | no           |
| ss     | A_N 40 ps late | fall      | Y_N    |       206.32 |       191.84 |          -14.48 |          -7.02 | no           |
| ss     | A 40 ps late   | rise      | Y      |       205.43 |       190.76 |          -14.67 |          -7.14 | no           |
| ss     | A 40 ps late   | rise      | Y_N    |       222.16 |       235.11 |          +12.95 |          +5.83 | no           |
| ss     | A 40 ps late   | fall      | Y      |       208.81 |       194.08 |          -14.73 |          -7.05 | no           |
| ss     | A 40 ps late   | fall      | Y_N    |       218.86 |       231.84 |          +12.98 |          +5.93 | no           |

## 3 Summary

At tt, 0 of 6 chain figures and 8 of 8 skew figures lie outside their bound.
At ss, 0 of 6 chain figures and 8 of 8 skew figures lie outside their bound.

The figures took 8 ngspice transients, whose analysis times add up to 10.2 s. Every figure here comes from `python3 -m splitdelay.sta --out build/sta --report reports/sta_chains.md`, and the decks, netlists and logs of each run are kept in build/sta/CORNER/RUN/.
