# splitdelay-sampler

Full-custom cells for a matched-delay (Vernier) sampler in the 3.3 V domain of IHP SG13G2, drawn with the kit's thick-oxide devices (sg13_hv_nmos and sg13_hv_pmos). A data chain of elements with delay Dd and a clock chain of elements with delay Dc run side by side, and a latch at each pair of taps samples the data, so the sample spacing is Δt = Dc − Dd rather than a gate delay. The design plan, with its numbers, is kept outside this repository and is cited as the sampler architecture.

## 1 Cells

The library is built from row cells on its own site, sds_site (0.48 um × 8.40 um). Each slice ties its own well and substrate, so it is legal alone and beside any other slice.

| Cell | Function | Ports | Width |
|---|---|---|---|
| sds_tap         | well and substrate ties, supply decoupling | VDD VSS | 4 sites |
| sds_data_delay  | differential data element, Y = A | A A_N Y Y_N VDD VSS | 28 sites |
| sds_clock_delay | current-starved clock element, Y = A | A VCTRL Y VDD VSS | 28 sites |
| sds_sample_latch | differential latch, transparent while CK is low | D D_N CK Q VDD VSS | 28 sites |
| sds_deskew_latch | latch, transparent while CK is high | D CK Q VDD VSS | 28 sites |

sds_tap holds an NMOS gate capacitor between the rails. Besides decoupling the supply, it gives the kit's KLayout LVS deck a device to compare, because the deck drops a circuit that has none and then reports a mismatch.

sds_sample_latch tracks D and D_N on two storage nodes while CK is low, through an input pair with a clocked tail and header, and regenerates on the rising edge through a cross-coupled pair with its own clocked footer and header. Each storage node drives two inverters in series, one chain to Q and an equal one that drives nothing, so the two nodes carry the same load and the load on Q does not reach them. Its pins keep the pin budget of section 1 of Review Faults and Tests: CK drives one inverter of 0.3 um and 0.6 um, and D and D_N each drive an NMOS of 1.0 um and a PMOS of 2.0 um. It ties the substrate under its input and regenerative chain as well as at the rail, and carries a Metal1 balance plate on S, set so that rising and falling data are taken at the same instant (section 3 of Review Faults and Tests). sds_deskew_latch is a static latch of two clocked inverters closed into a loop by an inner inverter, with the same CK pin. Q has an inverter of its own on the storage node, so a load on Q stays outside the loop.

The end cap, the receiver, the clock buffer, the output flip-flop and the 8-stage macro are not built yet. signoff/pending lists each of them.

## 2 Routed block

Every row cell is also placed and routed by OpenROAD in a real block, blocks/sampler8_pnr, which is signoff's routed block. It holds the 8-stage sampler core of the five central slices, with D, D_N, CLK and VCTRL as inputs and the eight samples Q[7:0] as outputs. Stages 0 to 3 give their samples from the deskew latch and stages 4 to 7 from the sampling latch, and every stage has both latches, so that every clock tap carries the same load.

The rows are stacked as the sampler architecture's floorplan stacks them, with alternate rows flipped. They are given in the table below, from the bottom.

| Row | Cells | Orientation |
|---|---|---|
| 0 | sds_deskew_latch, stages 0 to 7 | R0 |
| 1 | sds_clock_delay, stages 0 to 7 and the dummy element | MX |
| 2 | sds_sample_latch, stages 0 to 7 | R0 |
| 3 | sds_data_delay, stages 0 to 7 and the dummy element | MX |

Each stage is one column of 28 sites, and the four cells of a stage share its x. An sds_tap stands at each end of every row, and seven fill the latch rows under the dummy elements. Every slice ties its own well and substrate across its width, so no diffusion is further than the kit's 20 um (rules LU.a and LU.b) from a tie without them. splitdelay/block.py writes the structural Verilog and the fixed placement, blocks/sampler8_pnr/pnr.tcl makes the rows, joins the Metal1 rails with Metal2 straps over the end taps and routes the signals on Metal2 to Metal5, and blocks/sampler8_pnr/merge_gds.py puts the slices' own GDS into the routed layout. The block's report (Routed block sampler8_pnr, made by `make routed-report`) gives its size, its wiring and the columns' places. The router does not match the tap wiring between stages (one clock tap is 3.0 um longer than the others in section 4 of that report), and it runs VCTRL on Metal5 without the template's VSS shields. Matched tap wiring and the shields are the macro generator's part, so the block proves only that every row cell routes and passes DRC and LVS.

## 3 Stage array

sds_stage4 is the sampler's stage array, drawn by splitdelay/layout/tiler.py, the tiler that the macro will use. It abuts the four central rows with the rows and flips of the routed block above, four stage columns of 28 sites, the dummy column (a data and a clock element, with seven taps in each latch row) and an sds_tap at each row end. It is 71.04 um by 33.60 um.

The tiler draws the same wiring in every stage column, at the x offsets that spec/sampler.toml gives in `[template.column]`. The elements of each chain are joined on their own Metal3 tracks, and Metal4 taps go down from each data element's Y and Y_N straight onto the sampling latch's D and D_N. The clock tap leaves the clock element's Y on Metal4 and reaches the CK pins of both latches over short Metal3 jogs on their rows' free tracks, and the sampling latch's Q goes down to the deskew latch's D the same way. VCTRL runs on its Metal5 track over the clock row between two VSS shields, which are tied to VSS in both end taps, where Metal2 straps also join the rails of the four rows.

| Port | Direction | Use |
|---|---|---|
| D, D_N | input | complementary data, Metal3 at the left edge of the data row |
| CLK | input | clock, Metal3 at the left edge of the clock row |
| VCTRL | input | clock element control voltage, Metal5 |
| Q0 to Q3 | output | sampling latches' outputs, Metal4 over the clock row |
| QD0 to QD3 | output | deskew latches' outputs, on their Metal3 pins |
| VDD, VSS | supply | Metal1 rails, joined inside |

Stage i samples data tap i, the output of data element i, with clock tap i. sds_stage4 is a cell of signoff (its drc, lvs and extraction) and passes the kit's LVS, which `make kit` runs in the deck's deep mode so that the slices keep their own labels. It has no LEF or Liberty, because it is a measurement array and not a cell to place. Its behavioural Verilog model, verilog/arrays/sds_stage4.v, is there for signoff's logic check, whose vectors never move D and CLK together, because each stage's decision then depends on its spacing. `make stage` runs the stage bench on its extraction at both corners and writes reports/stage.md. With the present cells the array trims at 1.849 V (tt) and 1.870 V (ss), 0.029 V and 0.030 V above the corners' VCTRL, but its stepped Δt after the trim is 18.2 ps and 18.5 ps, because the data taps are faster while the latches hold, as they do during the trim. The datasheet, section 8, gives its figures.

## 4 Integration

A flow reads the kit's technology LEF and then lef/splitdelay.lef, which holds the site sds_site first and every cell after it. The per-cell files in lef/ carry no site except lef/sds_site.lef, so a flow that reads them in name order meets the cells before their site and stops (OpenROAD ODB-0186).

The Liberty libraries are characterised at the two sign-off corners below. The clock element's tables hold only at the corner's VCTRL, which the block that uses the cells must apply.

| Corner | Library | Models | VDD | Temperature | VCTRL |
|---|---|---|---|---|---|
| tt | lib/splitdelay_tt.lib | mos_tt | 3.3 V | 27 C | 1.82 V |
| ss | lib/splitdelay_ss.lib | mos_ss | 3.0 V | 125 C | 1.84 V |

The Liberty is characterised with the input edge that the array gives its pins, a data element's output at its tap load, which signoff/splitdelay.toml holds as the `[models]` waveform. Each output's arcs start at the pins that drive it: Y of sds_data_delay from A_N and Y_N from A, and Q of sds_sample_latch from both D and D_N, which also carries its own setup and hold. A chain of five extracted elements timed in OpenSTA with these libraries lies within 5% of ngspice at both corners (reports/sta_chains.md). Skew between the pins of a pair is not described by any arc, and the datasheet, section 7, gives its size.

Every cell's VDD and VSS are the supplies of the 3.3 V domain. The kit's 1.2 V standard cells use the same pin names, so a flow that places both must connect the two sets to separate nets in its global connections (for example by instance pattern `sds_*` in OpenROAD's add_global_connection) and never join them by name.

## 5 Tools

The build needs the tools below on PATH, and the kit in $PDK_ROOT/ihp-sg13g2.

| Tool | Use |
|---|---|
| xschem      | schematics, exported in batch with the kit's xschemrc |
| KLayout     | layout generation (Python module klayout) and the kit's LVS deck |
| ngspice     | benches |
| Magic       | layout extraction, run by signoff for its LVS and parasitics |
| Netgen      | netlist comparison, run by signoff for its LVS |
| OpenROAD    | placement and routing of the routed block |
| signoff     | the project's sign-off command |

`signoff` is the project's sign-off. Its last line gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending, which is printed with every run. Its drc runs the kit's KLayout DRC deck on every cell and on every abutted pair, so the project runs no DRC of its own. The kit's KLayout LVS is run by the project (`make kit`), because signoff's LVS is Magic and Netgen.

The limits files signoff/splitdelay.limits.toml and signoff/temperature.limits.toml hold the locked specification. They are exact copies of the files in ../shared/lock beside the clone, which only the specification's owners change. `signoff lock` compares them, and every `signoff run` does the same. They are copied again, never edited, with `rsync -rl --exclude pending ../shared/lock/ .`. signoff/pending starts as the locked pending list. A row is dropped once its item is met and narrowed to what is still open, and the only rows added are those whose reason starts with 'tool:'.

## 6 Use

    make          # exports, draws, runs the kit's LVS, writes LEF, routes the block, characterises, runs signoff
    make test     # pytest, then everything above

Simulations, the kit's LVS and sign-off run as many workers as the machine has cores (`JOBS`, which defaults to what `nproc` prints), and each ngspice run uses one thread.

Other targets: `make layout` (GDS in build/gds), `make kit` (the kit's LVS of every cell, of an abutment array and of sds_stage4), `make views` (copies rebuilt LEF over lef/ after a layout change), `make first-elements` (the extracted element transients of reports/first_elements.md), `make sample-latch` (the symmetry study of reports/sample_latch.md), `make stage` (the stage bench of reports/stage.md), `make block` (the routed block in build/block), `make routed-report` (reports/routed_block.md), `make shape` (the input edge rebuilt into build/shape, which signoff compares with the committed configuration), `make waveform` (writes it into signoff/splitdelay.toml and reports/input_edge_shape.md), `make liberty` (Liberty at both corners and the models' specify blocks, in build/lib and build/verilog), `make models` (copies them over lib/ and verilog/) and `make sta-chains` (reports/sta_chains.md, element chains in OpenSTA against ngspice). The characterisation's time on 8 and on 2 cores is in reports/characterisation.md.

Continuous integration runs `.ci/run` from the repository root. It checks that the tools above and the kit are present, installs pytest and the klayout Python module (0.30.12) with pip, prints the open items of signoff/pending, and runs `make test`, which ends with a whole `signoff run`. It needs no HOME of its own, because each xschem export is given a fresh one under build/.

## 7 Repository

| Path | Contents |
|---|---|
| spec/sampler.toml      | timing targets and the slice template, read by the loader and the layout generators |
| xschem/                | schematics and symbols, the source of truth |
| splitdelay/spec.py     | loads and checks spec/sampler.toml |
| splitdelay/corners.py  | reads the sign-off corners, with their VCTRL, from the locked limits |
| splitdelay/netlist.py  | batch export of the schematics |
| splitdelay/layout/     | template, one generator per cell, abutment array, tiler of the stage array |
| splitdelay/lef.py      | LEF from the layout |
| splitdelay/kit.py      | runs the kit's KLayout LVS |
| splitdelay/spice.py    | the ngspice runner, its run folders and measures, used by every bench and the characteriser |
| splitdelay/report.py   | tables and file digests of the reports |
| splitdelay/bench/      | element, latch and stage benches |
| splitdelay/block.py    | Verilog and placement of the routed block |
| splitdelay/routed_report.py | report of the routed block |
| splitdelay/characterise/ | Liberty characterisation of the row cells, and the input edge shape it uses |
| splitdelay/sta.py      | chains and skewed pairs timed in OpenSTA against ngspice |
| blocks/sampler8_pnr/   | the routed block's netlist, OpenROAD script and GDS merge |
| sim/prelayout/         | pre-layout sizing benches and their record |
| lef/, lib/, verilog/   | committed views; lib/ and the models' specify blocks are written by splitdelay.characterise |
| signoff/               | configuration, locked limits and the pending list |
| tests/                 | pytest; tests/cases/ for inputs written here, tests/faults/ for planted faults |
| doc/                   | design review and datasheet |
| reports/               | measured figures, each naming the command that made it |
| .ci/run                | the continuous integration script |
| pyproject.toml         | package and pytest settings |
| Makefile               | build, check and sign-off targets |

GDS, netlists, extraction output and waveforms stay in build/ and are never committed.
