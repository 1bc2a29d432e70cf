<!-- Written by splitdelay.routed_report, from `python3 -m splitdelay.routed_report --def build/block/sampler8_pnr.def --wire build/block/wire_length.rpt --spec spec/sampler.toml --report reports/routed_block.md`. Regenerate it, do not edit it. -->

# Routed block sampler8_pnr

The block sampler8_pnr is the 8-stage sampler core, placed by splitdelay.block and routed by OpenROAD. Its four rows hold, from the bottom, sds_deskew_latch, sds_clock_delay, sds_sample_latch and sds_data_delay, and every stage takes one column of all four rows. A dummy column after the last stage loads the last taps. The figures below are read from the routed DEF and from OpenROAD's wire-length report, which are listed in section 5.

## 1 Block

The die is 134.400 um by 50.400 um (6773.76 um²). The core is 124.800 um by 33.600 um (4193.28 um²), with its lower left corner at (4.800, 8.400) um.

The rows are listed below from the bottom. The placement's MX is written as FS in the DEF.

| Row    | Cell             | y (um) | Orientation | Sites |
|--------|------------------|-------:|-------------|------:|
| deskew | sds_deskew_latch |  8.400 | R0 (N)      |   260 |
| clock  | sds_clock_delay  | 16.800 | MX (FS)     |   260 |
| sample | sds_sample_latch | 25.200 | R0 (N)      |   260 |
| data   | sds_data_delay   | 33.600 | MX (FS)     |   260 |

The block holds the instances below. Their areas follow the template, in which every row cell is one stage pitch wide and sds_tap is 4 sites wide, all 8.400 um high.

| Cell             | Width (um) | Instances | Area (um²) |
|------------------|-----------:|----------:|-----------:|
| sds_deskew_latch |     13.440 |         8 |     903.17 |
| sds_clock_delay  |     13.440 |         9 |    1016.06 |
| sds_sample_latch |     13.440 |         8 |     903.17 |
| sds_data_delay   |     13.440 |         9 |    1016.06 |
| sds_tap          |      1.920 |        22 |     354.82 |
| Total            |            |        56 |    4193.28 |

The cells cover 4193.28 um² of the core's 4193.28 um², a utilisation of 100.0%. The core width agrees with the template's figure of two tap widths and one stage pitch per column, 2 × 1.920 + 9 × 13.440 = 124.800 um.

## 2 Stage columns

Every column is placed at one x, given below with its instances from the top row down. Column 8 is the dummy column. Its latch rows hold fill taps instead of latches.

| Column |  x (um) | Instances                                                                                       |
|-------:|--------:|-------------------------------------------------------------------------------------------------|
|      0 |   6.720 | data_0, sample_0, clock_0, deskew_0                                                             |
|      1 |  20.160 | data_1, sample_1, clock_1, deskew_1                                                             |
|      2 |  33.600 | data_2, sample_2, clock_2, deskew_2                                                             |
|      3 |  47.040 | data_3, sample_3, clock_3, deskew_3                                                             |
|      4 |  60.480 | data_4, sample_4, clock_4, deskew_4                                                             |
|      5 |  73.920 | data_5, sample_5, clock_5, deskew_5                                                             |
|      6 |  87.360 | data_6, sample_6, clock_6, deskew_6                                                             |
|      7 | 100.800 | data_7, sample_7, clock_7, deskew_7                                                             |
|      8 | 114.240 | data_8, tap_sample_fill_0 to tap_sample_fill_6, clock_8, tap_deskew_fill_0 to tap_deskew_fill_6 |

## 3 Wiring

The routed length of the signal nets on each layer is summed below from the path segments in the DEF's NETS section, between the points that the DEF gives.

| Layer  | Segments | Length (um) |
|--------|---------:|------------:|
| Metal3 |      102 |     265.740 |
| Metal4 |       59 |     516.780 |
| Metal5 |       12 |     170.975 |
| Total  |      173 |     953.495 |

OpenROAD's wire report measures each wire as its drawn box, long side less short side. A box reaches half the wire width past each end of its segment unless the DEF writes an extension there, so the report gives 0.100 um less for every end written with zero extension. It also counts the RECT patches, long side less short side, and no vias. The two totals compare as follows.

| Figure                             | Length (um) |
|------------------------------------|------------:|
| DEF path segments                  |     953.495 |
| Ends with zero extension (126)     |     -12.600 |
| RECT patches (15)                  |      +5.605 |
| Expected report total              |     946.500 |
| Wire report total                  |     946.500 |
| Wire report less DEF path segments |      -6.995 |
| Wire report less expected total    |      +0.000 |

The wire report must lie within 0.040 um of the expected total. That is 1 nm for each of the 40 nets, because the report gives every length to the database unit.

The NETS section holds 92 vias, counted by name below.

| Via     | Count |
|---------|------:|
| Via3_XY |    74 |
| Via3_YY |     6 |
| Via4_YX |    12 |

## 4 Tap nets

Each stage drives a data tap pair (tap_d, tap_d_n) and a clock tap (tap_ck). Their routed lengths from the wire report are given below.

| Stage | tap_d (um) | tap_d_n (um) | tap_ck (um) |
|------:|-----------:|-------------:|------------:|
|     0 |     14.940 |       13.500 |      28.915 |
|     1 |     15.420 |       12.640 |      28.915 |
|     2 |     14.940 |       12.640 |      31.910 |
|     3 |     14.940 |       12.640 |      28.915 |
|     4 |     14.940 |       12.640 |      28.915 |
|     5 |     14.940 |       12.640 |      28.915 |
|     6 |     14.940 |       12.640 |      28.915 |
|     7 |     14.940 |       13.020 |      28.915 |

The longest and the shortest net of each kind are compared below.

| Kind    | Longest    | Length (um) | Shortest                    | Length (um) | Spread (um) |
|---------|------------|------------:|-----------------------------|------------:|------------:|
| tap_d   | tap_d[1]   |      15.420 | tap_d[i], i = 0, 2 to 7     |      14.940 |       0.480 |
| tap_d_n | tap_d_n[0] |      13.500 | tap_d_n[i], i = 1 to 6      |      12.640 |       0.860 |
| tap_ck  | tap_ck[2]  |      31.910 | tap_ck[i], i = 0, 1, 3 to 7 |      28.915 |       2.995 |

Unequal tap wiring moves the sample spacing, because the wiring of each tap net adds to the load and the delay of the element that drives it. The block's extracted timing is not simulated here.

## 5 Run

The block was built and this report written by the commands below, run in turn from the project's root (make routed-report). OpenROAD routes the netlist build/block/netlist/sampler8_pnr.v that the first command writes, and signoff's rebuilt check compares it with the committed blocks/sampler8_pnr/sampler8_pnr.v.

```
python3 -m splitdelay.block --verilog build/block/netlist/sampler8_pnr.v --place build/block/place.tcl
SDS_BLOCK_NETLIST=build/block/netlist/sampler8_pnr.v openroad -exit -no_init -threads 4 blocks/sampler8_pnr/pnr.tcl > build/block/pnr.log 2>&1
python3 blocks/sampler8_pnr/merge_gds.py
python3 -m splitdelay.routed_report --def build/block/sampler8_pnr.def --wire build/block/wire_length.rpt --spec spec/sampler.toml --report reports/routed_block.md
```

The report was read from the inputs below.

| Input       | File                         | sha256       |
|-------------|------------------------------|--------------|
| Routed DEF  | build/block/sampler8_pnr.def | 50ee71ec9c1c |
| Wire report | build/block/wire_length.rpt  | 850a577c4ad9 |
| Spec        | spec/sampler.toml            | e31b6d0450ec |
