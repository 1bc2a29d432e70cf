.. ============================================================================
.. design_review.rst
.. Review faults and cases of the sampler, with their tests
.. ============================================================================

Review Faults and Tests
=======================

The sampler architecture was examined in four reviews: the first before any row cell was
drawn, the second after the data and clock elements were, the third after the latches, the
Liberty and the routed block, and the last on the plan revised after the third. Every fault and case they found
is listed here with the fix or rule adopted, the test or signoff row that covers it, and its
state. A row is closed only when its covering test exists and passes in the current tree, and
stays open until then.

1 Faults of the design review of the architecture
-------------------------------------------------

All nine faults are fixed in the sampler architecture. The table below gives the test that
covers each fix and its state.

+-------+----------+--------------------------------+--------------------------------+--------------------------------+--------+
| Fault | Severity | Failing case                   | Fix or reason for none         | Test or run that covers it     | State  |
+=======+==========+================================+================================+================================+========+
| R1    | critical | A data element of two 144 ps   | One inverting keeper cell per  | Loader cases in                | closed |
|       |          | keeper cells gave Dd = 288 ps, | data element, Tclk = 5 ns, and | tests/test_spec.py (4608 ps    |        |
|       |          | which put 2·N·Dc at 4.9 ns     | a loader rule                  | passes, 4607.9 ps fails) pass. |        |
|       |          | against Tclk = 4.0 ns.         | Tclk ≥ 2·N·Dc·slow_factor.     | Row dd_typical passes in the   |        |
|       |          |                                |                                | data_delay bench (161.5 ps at  |        |
|       |          |                                |                                | tt).                           |        |
+-------+----------+--------------------------------+--------------------------------+--------------------------------+--------+
| R2    | critical | An output register on CK2      | The register takes the rising  | Spacing bench at tt and ss     | open   |
|       |          | falling would capture on CK2   | edge of the dummy clock tap    | (rows dt_error and dt_min),    |        |
|       |          | rising at 0.36 ns, before      | after the last stage through   | and PRBS bench without errors  |        |
|       |          | stages 3 to 7 decide, and its  | sds_clock_buffer, and no       | at tt and ss.                  |        |
|       |          | buffer load put Δt_1 at 25 to  | measured tap carries it.       |                                |        |
|       |          | 60 ps.                         |                                |                                |        |
+-------+----------+--------------------------------+--------------------------------+--------------------------------+--------+
| R3    | critical | A 256 ns PRBS transient takes  | Separate spacing and PRBS      | The transient counts recorded  | open   |
|       |          | about 26 min at a 2 ps step,   | benches, PRBS in 8 segments,   | by the benches, and a whole CI |        |
|       |          | and with both bench faults     | bisection from the tap         | run with all three faults      |        |
|       |          | rerunning both benches CI      | arrivals ±5 ps, a time step    | under 30 min on 8 cores.       |        |
|       |          | reaches 69 to 95 min.          | from a convergence check, and  |                                |        |
|       |          |                                | budgets held by counts.        |                                |        |
+-------+----------+--------------------------------+--------------------------------+--------------------------------+--------+
| R4    | major    | pSD up to the top edge covered | pSD over the PMOS (4.62 to     | ``make kit`` (the kit's LVS of | closed |
|       |          | the N+ well tie and missed the | 7.76 um) and the substrate     | each cell alone and of all     |        |
|       |          | substrate tie, so pSD.d1,      | tie, none over the well tie    | five abutted in both flips,    |        |
|       |          | LU.a, LU.b and LVS of every    | (7.79 to 8.09 um), and PMOS    | two rows sharing VDD), and     |        |
|       |          | PMOS bulk failed on sds_tap.   | fingers of at most 2.34 um.    | signoff drc, lvs and abutment. |        |
+-------+----------+--------------------------------+--------------------------------+--------------------------------+--------+
| R5    | major    | With the kit's mismatch terms  | A mismatch bench over 30 fixed | Mismatch bench at tt in CI     | open   |
|       |          | the sigma is about 1.8 ps for  | seeds, with binding rows of    | (rows dt_sigma and rf_sigma),  |        |
|       |          | Δt_i and 1.15 ps for           | 2.0 ps and 1.0 ps sigma and    | as changed by case 2 of        |        |
|       |          | rise-fall, so about 12% of     | stretch rows of 0.67 ps and    | section 2.                     |        |
|       |          | macros hold all Δt_i within    | 0.33 ps.                       |                                |        |
|       |          | 2 ps.                          |                                |                                |        |
+-------+----------+--------------------------------+--------------------------------+--------------------------------+--------+
| R6    | major    | Exchanging a latch's data and  | In stage 5 the data passes     | Fault taps_swapped printing a  | open   |
|       |          | clock taps leaves D_N          | through clock elements and the | negative dt_min_ps, and a      |        |
|       |          | undriven, and on a falling     | clock through a data element,  | pytest case of a stage that    |        |
|       |          | edge the latch never decides,  | and a stage that never flips   | never flips.                   |        |
|       |          | so the bench would crash.      | gives a failing figure.        |                                |        |
+-------+----------+--------------------------------+--------------------------------+--------------------------------+--------+
| R7    | major    | With a build step the patched  | A command fault with no build  | Signoff fault dc_not_multiple  | closed |
|       |          | spec stopped the build, and    | step, and a patch that sets    | prints the multiple-of-Δt      |        |
|       |          | Dd = 160 ps also broke         | Dc = 190 ps and Dd = 170 ps.   | message, and                   |        |
|       |          | Dc − Dd = Δt, so the multiple  | The Dd/Δt rule is dropped      | tests/test_spec.py holds cases |        |
|       |          | rule was never reached.        | because it is implied.         | on both sides of each loader   |        |
|       |          |                                |                                | rule.                          |        |
+-------+----------+--------------------------------+--------------------------------+--------------------------------+--------+
| R8    | major    | The second starved inverter    | A dummy gate load on the inner | Row dc_duty of the clock_delay | closed |
|       |          | drove about three loads        | node of sds_clock_delay equal  | bench (at most 30 ps from 1.2  |        |
|       |          | against one for the first, so  | to the two latch clock pins a  | to 2.5 V, tt and ss) passes    |        |
|       |          | the clock edges differed by    | tap carries, within the budget | with 5.6 ps at tt and 7.6 ps   |        |
|       |          | about 420 ps per element at    | given below.                   | at ss.                         |        |
|       |          | VCTRL = 1.2 V.                 |                                |                                |        |
+-------+----------+--------------------------------+--------------------------------+--------------------------------+--------+
| R9    | major    | At ss the trimmed Dc is about  | The multiple rule binds the    | Spacing bench printing dc_ps   | open   |
|       |          | 270 ps (13.5·Δt), which broke  | spec file's targets, burst     | and dc_over_dt at tt and ss,   |        |
|       |          | both 2·N·Dc ≤ Tclk and the     | mode reports the trimmed Dc,   | and the PRBS bench at ss.      |        |
|       |          | integral-multiple rule.        | and Tclk = 5 ns covers Dc up   |                                |        |
|       |          |                                | to 312 ps.                     |                                |        |
+-------+----------+--------------------------------+--------------------------------+--------------------------------+--------+

The dummy load of R8 and the tap loads assume a budget for the latch pins. A latch clock pin
is budgeted at the gates of an NMOS of 0.3 um and a PMOS of 0.6 um, and a latch data pin at
an NMOS of 1.0 um and a PMOS of 2.0 um. The drawn sampling and deskew latches keep to these
sizes exactly (each clock pin drives one inverter of 0.3 um and 0.6 um, and D and D_N each
drive the gates of one NMOS of 1.0 um and one PMOS of 2.0 um), so the dummy load stands.

The first element measurements report (``make first-elements``, on the cells extracted with
wire resistance) gives Dd = 161.5 ps at tt with a rise − fall of 0.06 ps, and a largest
rise − fall of Dc of 5.6 ps at tt and 7.6 ps at ss between 1.2 V and 2.5 V. These figures
support the fixes of R1 and R8, but they are not the signoff bench rows that close them.

2 Cases of the second review
----------------------------

The second review read the plan again and checked each case against the extracted figures of
the drawn elements where they existed. Its seven cases are listed below with the rule
adopted, the locked row or test that covers it, and its state. A case whose bench or cell is
not built stands on the pending list with the rule in its reason.

+------+----------+------------------------------------+------------------------------------+------------------------------------+--------+
| Case | Severity | Failing case                       | Rule adopted                       | Row or test that covers it         | State  |
+======+==========+====================================+====================================+====================================+========+
| S1   | major    | A receiver or latches that make    | The spacing bench prints           | Locked rows dt_offset_rf in both   | open   |
|      |          | every stage decide 48 ps later for | offset_rf_pct, the largest         | limits files, at tt, ss and        |        |
|      |          | falling data leave every Δt_i,     | rise-fall difference of a stage's  | -40 to 125 C. Pending until the    |        |
|      |          | dt_rf_pct and the PRBS comparison  | flip offset from the D pin over    | spacing bench is built             |        |
|      |          | unchanged, so every row passes.    | 20 ps, under a binding 5% row.     | (plan:bench:spacing).              |        |
+------+----------+------------------------------------+------------------------------------+------------------------------------+--------+
| S2   | major    | Δt_i holds the offsets of two      | Each mismatch sample bisects       | Rows dt_sigma and rf_sigma of the  | open   |
|      |          | latches, but the mismatch bench    | stages 3 and 4 for both data edges | mismatch bench, pending until it   |        |
|      |          | counted one, so it printed 1.92 ps | and takes Δt and its rise-fall     | is built (plan:bench:mismatch).    |        |
|      |          | where the spacing sigma is         | difference from those four         |                                    |        |
|      |          | 2.44 ps.                           | offsets.                           |                                    |        |
+------+----------+------------------------------------+------------------------------------+------------------------------------+--------+
| S3   | major    | Views characterised at VCTRL =     | Each corner's vctrl is its trim    | The corners of the locked limits   | open   |
|      |          | 1.8 V while the trim lies          | (tt 1.82 V, ss 1.84 V), every      | give 1.82 V and 1.84 V. The first  |        |
|      |          | elsewhere put CLK to Q about 22 ps | bench and characterisation takes   | element measurements, on the       |        |
|      |          | (tt) and 57 ps (ss) off over eight | VCTRL from the corner, and row     | cells extracted with wire          |        |
|      |          | elements.                          | vctrl_offset holds the macro's     | resistance, put the element trim   |        |
|      |          |                                    | trim within 0.03 V of it.          | at 1.821 V (tt) and 1.839 V (ss).  |        |
|      |          |                                    |                                    | Row vctrl_offset is pending until  |        |
|      |          |                                    |                                    | the spacing bench is built.        |        |
+------+----------+------------------------------------+------------------------------------+------------------------------------+--------+
| S4   | major    | A latch that decides outside its   | The bracket is widened a fixed     | tests/test_stage_bench.py widens a | open   |
|      |          | ±5 ps bracket gets the bracket     | number of times, and a stage that  | bracket without a flip three times |        |
|      |          | limits as offsets, whose           | still never flips prints failing   | and then prints failing values for |        |
|      |          | differences pass dt_error and      | values for every spacing figure.   | every spacing figure. The fault    |        |
|      |          | dt_rf.                             |                                    | taps_swapped is not written yet    |        |
|      |          |                                    |                                    | (plan:fault:taps_swapped).         |        |
+------+----------+------------------------------------+------------------------------------+------------------------------------+--------+
| S5   | major    | At ss a CLK high for 40% of 5 ns   | The macro's Liberty and datasheet  | Locked row prbs_short_high at ss,  | open   |
|      |          | lets stage 4 reopen before the     | give CLK minimum high and low      | pending until the PRBS bench and   |        |
|      |          | output register captures, and no   | pulse widths and a minimum period, | the macro are built.               |        |
|      |          | view says so.                      | and one PRBS run at ss uses the    |                                    |        |
|      |          |                                    | minimum high time.                 |                                    |        |
+------+----------+------------------------------------+------------------------------------+------------------------------------+--------+
| S6   | minor    | The project ran the kit's KLayout  | The project runs the kit's KLayout | ``make kit`` runs only the kit's   | closed |
|      |          | DRC beside signoff, with its own   | LVS, which signoff does not run,   | LVS. signoff's drc and abutment    |        |
|      |          | judge and tests, while signoff's   | and no DRC of its own.             | pass on every cell in CI.          |        |
|      |          | drc runs the same deck and its     |                                    |                                    |        |
|      |          | abutment check covers abutted      |                                    |                                    |        |
|      |          | slices.                            |                                    |                                    |        |
+------+----------+------------------------------------+------------------------------------+------------------------------------+--------+
| S7   | major    | A single-ended splitter balanced   | The macro takes D and D_N, and     | Row dt_offset_rf at tt, ss and     | open   |
|      |          | at tt gave a rise-fall offset of   | sds_receiver is a keeper element   | -40 to 125 C on the extracted      |        |
|      |          | the sampling instant of −8.9 ps at | sized to drive the chain.          | macro. Pending until the receiver  |        |
|      |          | ss 125 C (−9.0 and −8.5 ps with a  | Complementary inputs gave 0.00 ps  | and the macro are built            |        |
|      |          | keeper stage or doubled widths),   | at every corner. The datasheet     | (plan:cell:sds_receiver).          |        |
|      |          | against 1 ps.                      | gives the offset per ps of skew    |                                    |        |
|      |          |                                    | between D and D_N.                 |                                    |        |
+------+----------+------------------------------------+------------------------------------+------------------------------------+--------+

Case S7 changes the plan's interface: the macro's data input is the differential pair D and
D_N, and sds_receiver takes A and A_N and gives Y and Y_N.

3 Symmetry of the sampling latch
---------------------------------

The sampling latch decides on the difference of its storage nodes S and S_N, so its
rising-data and falling-data offsets agree only as far as the two nodes are alike. The
schematic latch is exactly symmetric; with the schematic netlist between the same extracted
data and clock elements, rise − fall was −0.12 ps at tt and −0.09 ps at ss, which is what the
drivers and the bench leave. On the extracted latch, adding a capacitor from S to VSS in the
netlist moved rise − fall by −0.31 ps for 0.1 fF and −0.59 ps for 0.2 fF (tt), so the
decision moves by about 3 ps per fF of fixed capacitance between S and S_N, and more per fF of
coupling to a node that moves while the latch decides.

The first drawn latch gave +0.74 ps at tt and +1.25 ps at ss. Trials on copies of the
extracted netlists of it and of later drafts, with one coupling at a time scaled to make S
and S_N equal and the offsets bisected again, showed where that came from:

- S_N was coupled 0.12 fF more to its own output QB_N than S to QB, mostly where QB_N's lane
  ran over the first output stage towards Q. On the first latch, equal couplings moved
  rise − fall by −0.85 ps at tt.
- S was coupled 0.04 fF more to the NMOS footer F, and S_N 0.04 fF more to the PMOS header
  FP; F falls and FP rises as the latch starts to regenerate, so both push the same way. On a
  draft with the output stages reordered, making both equal moved rise − fall by −0.69 ps at
  tt and −0.82 ps at ss.
- The chain's NMOS bodies reached the rail's tie through tens of kilohms of substrate in the
  extracted network, and unequally on the two sides. On a later draft, shorting the
  netlist's resistors moved rise − fall by +0.20 ps at tt and +1.23 ps at ss.

The drawn latch therefore has three changes. The output stages are ordered so that QB's lane
is the short one and both lanes run near the top of the cell, away from the S and S_N lanes.
A substrate tie runs under the whole input and regenerative chain, 0.88 um below its NMOS and
joined to its VSS column, which brings each body within about 130 ohms of it. What the lanes
still leave unequal, mainly the F and FP couplings, pulls the decision the same way at both
corners, and a Metal1 plate of 0.40 by 0.47 um on S beside the tie's strip offsets it. Its
width was set from trial widths of 0.3 um (+0.15 ps at tt, +0.27 ps at ss) and 0.6 um
(−0.14 ps, −0.42 ps), and without it the latch gave +0.35 ps at tt and +0.75 ps at ss. These
trial figures come from quick bisections on copies of the extracted netlist, run by
throwaway scripts that are not part of the project.

The study of the drawn latch (``make sample-latch``, bisection to 0.1 ps, 147 transients)
gives rise − fall of +0.06 ps at tt and +0.17 ps at ss with no load on Q, and −0.04 ps and
+0.07 ps with two loads; two loads on Q move the decision by 0.1 ps at most. The plate is a
trim on the extracted netlist: a change of the lanes, of the output stages or of the
extraction must be followed by the study again, which the study's report names.

4 Cases of the third review
---------------------------

The third review measured the latches, the Liberty and the routed block again with benches
written apart from the project's own, read the views in OpenSTA, Yosys and OpenROAD, drew
seeded mutants of the project's checks and tried bad inputs. Its eight cases are listed
below.

+------+----------+------------------------------------+------------------------------------+------------------------------------+--------+
| Case | Severity | Failing case                       | Fix adopted                        | Row or test that covers it         | State  |
+======+==========+====================================+====================================+====================================+========+
| T1   | major    | At the elements' trim of 1.82 V,   | The corners' VCTRL is set again    | The stage bench (make stage,       | open   |
|      |          | six extracted stages with the      | from the trim of the stage array   | reports/stage.md) trims sds_stage4 |        |
|      |          | latches as tap loads give Δt =     | sds_stage4, taken in the operating | with every latch holding: 1.849 V  |        |
|      |          | 27.7 ps at tt, and the stage trims | phase.                             | at tt and 1.870 V at ss, 0.029 V   |        |
|      |          | near 1.89 V.                       |                                    | and 0.030 V from the corners'      |        |
|      |          |                                    |                                    | VCTRL. Row vctrl_offset on the     |        |
|      |          |                                    |                                    | macro stays open until the         |        |
|      |          |                                    |                                    | redraws.                           |        |
+------+----------+------------------------------------+------------------------------------+------------------------------------+--------+
| T2   | critical | 30 mismatch samples of six stages  | A sampling latch that decides on D | Rows dt_sigma and rf_sigma on      | open   |
|      |          | give σ(Δt) = 5.1 ps and σ of its   | − D_N through one input pair, and  | sds_stage4, pending until the      |        |
|      |          | rise-fall difference 2.7 ps,       | starving devices drawn larger.     | mismatch bench is built            |        |
|      |          | mostly from the two latches.       |                                    | (plan:bench:mismatch).             |        |
+------+----------+------------------------------------+------------------------------------+------------------------------------+--------+
| T3   | major    | Taken from D's own half-supply     | Offsets are taken from the         | The stage bench takes every offset | closed |
|      |          | crossing, the rise-fall offset is  | crossing of D and D_N, driven by   | from the crossing of D and D_N,    |        |
|      |          | 4.4 ps at tt where the crossing of | complementary ramps of equal slew. | driven through a data element by   |        |
|      |          | D and D_N gives 0.9 ps.            |                                    | complementary ramps of equal slew, |        |
|      |          |                                    |                                    | and reports/stage.md gives it from |        |
|      |          |                                    |                                    | D's own crossing too.              |        |
|      |          |                                    |                                    | tests/test_stage_bench.py holds    |        |
|      |          |                                    |                                    | the case with D's own crossing on  |        |
|      |          |                                    |                                    | either side of the crossing.       |        |
+------+----------+------------------------------------+------------------------------------+------------------------------------+--------+
| T4   | major    | The stepped Δt exceeds the tap-    | Tap arrivals are measured in the   | The stage bench's trim takes tap   | open   |
|      |          | arrival Δt by 1.5 ps (tt) and 1.9  | operating phase, and the new latch | arrivals with the latches holding. |        |
|      |          | ps (ss), because a data tap's load | keeps its input capacitance nearly | On sds_stage4 the stepped Δt is    |        |
|      |          | follows its latch's phase.         | equal in both phases.              | 1.2 to 2.2 ps under them and 1.7   |        |
|      |          |                                    |                                    | ps (tt) and 2.3 ps (ss) over tap   |        |
|      |          |                                    |                                    | arrivals with the latches open, so |        |
|      |          |                                    |                                    | row dt_tap_diff is missed until    |        |
|      |          |                                    |                                    | the latch is redrawn.              |        |
+------+----------+------------------------------------+------------------------------------+------------------------------------+--------+
| T5   | major    | From the crossing, the rise-fall   | The data element is balanced under | The stage bench gives the rise-    | open   |
|      |          | offset grows by about 0.17 ps a    | the real latch loads in the stage  | fall offset of every stage: on     |        |
|      |          | stage at tt, to about −1.4 ps at   | bench.                             | sds_stage4 it grows by about 0.4   |        |
|      |          | stage 7.                           |                                    | ps a stage at tt and 0.6 ps at ss, |        |
|      |          |                                    |                                    | to 1.08 ps and 2.02 ps at stage 3. |        |
|      |          |                                    |                                    | Row dt_offset_rf on the macro      |        |
|      |          |                                    |                                    | stays pending.                     |        |
+------+----------+------------------------------------+------------------------------------+------------------------------------+--------+
| T6   | major    | The Liberty's arcs start at A and  | Arcs from the driving pin, D_N     | tests/test_sta.py times five-      | closed |
|      |          | D although A_N and D_N drive the   | setup and hold, the array's own    | element chains in OpenSTA and      |        |
|      |          | outputs too, the ss energy is 38   | input edge, energy until settled,  | ngspice (within 4.2%), and         |        |
|      |          | to 45% low, and OpenSTA puts the   | capacitance in the legal state,    | tests/test_char_accuracy.py the ss |        |
|      |          | data element about 30 ps under the | max_transition and pulse widths.   | energy against a window three      |        |
|      |          | chain.                             |                                    | times as long (within 0.5%). Skew  |        |
|      |          |                                    |                                    | of 40 ps between A and A_N is off  |        |
|      |          |                                    |                                    | by 11 to 17 ps, a listed miss.     |        |
+------+----------+------------------------------------+------------------------------------+------------------------------------+--------+
| T7   | major    | Characterisation took 77% of a     | Budgets by transient count, short  | reports/stage.md gives each part's | open   |
|      |          | 41-minute CI on 2 cores, and a     | trials in parallel, a secant step  | transients and core minutes, about |        |
|      |          | spacing bench that bisects 16      | with bisection as the second       | 20 core-minutes a corner in the    |        |
|      |          | boundaries would take about 25     | method, and the mismatch bench on  | run that wrote it, and one trial's |        |
|      |          | minutes on 8 cores.                | sds_stage4.                        | core time, 16 s at tt and 20 s at  |        |
|      |          |                                    |                                    | ss. The macro's benches are not    |        |
|      |          |                                    |                                    | built yet.                         |        |
+------+----------+------------------------------------+------------------------------------+------------------------------------+--------+
| T8   | major    | A characterisation of sds_tap      | A run that would replace a library | tests/test_characterise.py runs    | closed |
|      |          | alone, pointed at lib/, wrote a    | or Verilog model holding cells it  | that command on a copy of the      |        |
|      |          | one-cell lib/splitdelay_tt.lib     | did not characterise is refused    | committed views and finds the copy |        |
|      |          | over the committed five-cell file. | before any simulation.             | unchanged.                         |        |
+------+----------+------------------------------------+------------------------------------+------------------------------------+--------+


5 Cases of the review of the third revision
-------------------------------------------

The revised plan was read once more against the third review's figures. Its five cases are
listed below.

+------+----------+------------------------------------+------------------------------------+------------------------------------+--------+
| Case | Severity | Failing case                       | Fix adopted                        | Row or test that covers it         | State  |
+======+==========+====================================+====================================+====================================+========+
| U1   | critical | At the measured rates, spacing     | Short trials in parallel, at most  | Each bench's report gives its      | open   |
|      |          | with 16 boundaries and 8 steps,    | 4 secant steps a boundary, budgets | transient count and core time. The |        |
|      |          | three PRBS runs, 30 mismatch       | in core-minutes rewritten from the | benches are not built yet.         |        |
|      |          | samples and two bench faults come  | first timed macro run, and the KLU |                                    |        |
|      |          | to 60 to 90 minutes of the signoff | solver.                            |                                    |        |
|      |          | run on 8 cores.                    |                                    |                                    |        |
+------+----------+------------------------------------+------------------------------------+------------------------------------+--------+
| U2   | major    | A pair offset cancels in the mean  | σ(Vos/s) at most 0.25 ps for the   | Row rf_sigma on sds_stage4,        | open   |
|      |          | Δt but enters the rise-fall        | latch, and the mismatch bench      | pending until the mismatch bench   |        |
|      |          | difference as 2·√2·σ(Vos/s) from   | prints each latch's rise-fall and  | is built (plan:bench:mismatch).    |        |
|      |          | two latches, so 0.5 ps a latch     | common parts.                      |                                    |        |
|      |          | gives 1.41 ps against the 1.0 ps   |                                    |                                    |        |
|      |          | row.                               |                                    |                                    |        |
+------+----------+------------------------------------+------------------------------------+------------------------------------+--------+
| U3   | major    | The stage array's first trim       | The corners' VCTRL is set from the | Row vctrl_offset on the macro,     | open   |
|      |          | precedes the redraw of the latch   | trim after the last redraw, at tt  | pending until the spacing bench is |        |
|      |          | and the clock element, and 3.3 ps  | and at ss, before the macro's      | built.                             |        |
|      |          | of Dc − Dd moves the trim by 0.03  | Liberty.                           |                                    |        |
|      |          | V.                                 |                                    |                                    |        |
+------+----------+------------------------------------+------------------------------------+------------------------------------+--------+
| U4   | major    | A data edge launched after every   | The data follows the clock by a    | The stage bench's trim puts every  | open   |
|      |          | clock tap has risen reaches the    | fixed lead, arriving at every tap  | data edge after its own rising     |        |
|      |          | first taps near their clock's      | between about 100 ps after its     | clock edge, 213 to 300 ps after    |        |
|      |          | falling edge at ss, where the      | clock and well before the clock    | the clock at every tap at both     |        |
|      |          | latches reopen.                    | falls.                             | corners, and fails outside 100 to  |        |
|      |          |                                    |                                    | 2000 ps. Row dt_tap_diff on the    |        |
|      |          |                                    |                                    | macro stays pending.               |        |
+------+----------+------------------------------------+------------------------------------+------------------------------------+--------+
| U5   | major    | The drawn latch takes data 34 to   | Brackets are centred on the tap    | The stage bench centres each       | open   |
|      |          | 39 ps after its clock, so a ±5 ps  | arrivals plus the latch's own      | bracket on the tap arrivals plus   |        |
|      |          | bracket around equal tap arrivals  | offset for each edge, measured     | the latch's own offset found on    |        |
|      |          | holds no flip.                     | once on sds_stage4.                | sds_stage4 (35.4 and 35.8 ps at    |        |
|      |          |                                    |                                    | tt, 38.8 and 39.3 ps at ss), and   |        |
|      |          |                                    |                                    | tests/test_stage_bench.py widens a |        |
|      |          |                                    |                                    | bracket without a flip. Every      |        |
|      |          |                                    |                                    | boundary of sds_stage4 was found,  |        |
|      |          |                                    |                                    | with a smallest Δt of 17.8 ps. Row |        |
|      |          |                                    |                                    | dt_min on the macro stays pending. |        |
+------+----------+------------------------------------+------------------------------------+------------------------------------+--------+

