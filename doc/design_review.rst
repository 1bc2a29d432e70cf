.. ============================================================================
.. design_review.rst
.. Review faults and cases of the sampler, with their tests
.. ============================================================================

Review Faults and Tests
=======================

The sampler architecture was examined in two reviews before the first row cells were drawn.
Every fault and case they found is listed here with the fix or rule adopted, the test or
signoff row that covers it, and its state. A row is closed only when its covering test exists
and passes in the current tree, and stays open until then.

1 Faults of the design review of the architecture
-------------------------------------------------

All nine faults are fixed in the sampler architecture. The table below gives the test that
covers each fix and its state.

+-------+----------+--------------------------------+--------------------------------+--------------------------------+--------+
| Fault | Severity | Failing case                   | Fix or reason for none         | Test or run that covers it     | State  |
+=======+==========+================================+================================+================================+========+
| R1    | critical | A data element of two 144 ps   | One inverting keeper cell per  | Loader cases in                | open   |
|       |          | keeper cells gave Dd = 288 ps, | data element, Tclk = 5 ns, and | tests/test_spec.py (4608 ps    |        |
|       |          | which put 2·N·Dc at 4.9 ns     | a loader rule                  | passes, 4607.9 ps fails) pass. |        |
|       |          | against Tclk = 4.0 ns.         | Tclk ≥ 2·N·Dc·slow_factor.     | Row dd_typical waits for the   |        |
|       |          |                                |                                | data element bench.            |        |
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
| R4    | major    | pSD up to the top edge covered | pSD over the PMOS (4.62 to     | ``make kit`` (kit DRC and LVS  | closed |
|       |          | the N+ well tie and missed the | 7.76 um) and the substrate     | of each cell alone and of all  |        |
|       |          | substrate tie, so pSD.d1,      | tie, none over the well tie    | three abutted in both flips,   |        |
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
| R8    | major    | The second starved inverter    | A dummy gate load on the inner | Row dc_duty of the clock       | open   |
|       |          | drove about three loads        | node of sds_clock_delay equal  | element bench (at most 30 ps   |        |
|       |          | against one for the first, so  | to the two latch clock pins a  | at 1.2, 1.8 and 2.5 V, tt and  |        |
|       |          | the clock edges differed by    | tap carries, within the budget | ss). A first figure is in the  |        |
|       |          | about 420 ps per element at    | given below.                   | first element measurements     |        |
|       |          | VCTRL = 1.2 V.                 |                                | report.                        |        |
+-------+----------+--------------------------------+--------------------------------+--------------------------------+--------+
| R9    | major    | At ss the trimmed Dc is about  | The multiple rule binds the    | Spacing bench printing dc_ps   | open   |
|       |          | 270 ps (13.5·Δt), which broke  | spec file's targets, burst     | and dc_over_dt at tt and ss,   |        |
|       |          | both 2·N·Dc ≤ Tclk and the     | mode reports the trimmed Dc,   | and the PRBS bench at ss.      |        |
|       |          | integral-multiple rule.        | and Tclk = 5 ns covers Dc up   |                                |        |
|       |          |                                | to 312 ps.                     |                                |        |
+-------+----------+--------------------------------+--------------------------------+--------------------------------+--------+

The dummy load of R8 and the tap loads assume a budget for the latch pins. A latch clock pin
is budgeted at the gates of an NMOS of 0.3 um and a PMOS of 0.6 um, and a latch data pin at
an NMOS of 1.0 um and a PMOS of 2.0 um. The sampling and deskew latches must keep to these
sizes, or the dummy load must change with them.

The first element measurements report (``make first-elements``, on the extracted cells) gives
Dd = 160.8 ps at tt with a rise − fall of 0.05 ps, and a largest rise − fall of Dc of 5.5 ps at
tt and 7.5 ps at ss between 1.2 V and 2.5 V. These figures support the fixes of R1 and R8, but
they are not the signoff bench rows that close them.

2 Cases of the second review of the plan
----------------------------------------

The cases below were found by reading the sampler architecture, not by simulation, and each
held for the plan as written. Each rule is written into the reason of a row of the pending
list, which stands until that cell or bench is built. For case 3 the first element
measurements report gives the slope of the extracted clock element's Dc near 1.8 V as
−19.0 ps per 0.15 V at tt, steeper than the case assumed, so the case holds for the drawn
element as well.

+------+------------------------------------+------------------------------------+------------------------+---------------+
| Case | Failing case                       | Rule adopted                       | Where it is held       | State         |
+======+====================================+====================================+========================+===============+
| 1    | A constant rise-fall offset of the | The spacing bench also prints the  | plan:bench:spacing     | not built yet |
|      | sampling instant (48 ps in every   | largest                            |                        |               |
|      | stage) leaves every Δt_i and       | abs(offset_i rise − offset_i fall) |                        |               |
|      | dt_rf_pct unchanged, and the PRBS  | over the stages, measured from the |                        |               |
|      | reference takes the measured       | D pin, under a binding row of at   |                        |               |
|      | offsets, so every row passes.      | most 10 ps.                        |                        |               |
+------+------------------------------------+------------------------------------+------------------------+---------------+
| 2    | A sample spacing holds the offsets | Each mismatch sample bisects       | plan:bench:mismatch    | not built yet |
|      | of two latches but the mismatch    | stages 3 and 4 for both data edges |                        |               |
|      | bench counts one, so it can print  | and takes Δt and the rise-fall     |                        |               |
|      | 1.92 ps where the true sigma is    | difference from those four         |                        |               |
|      | 2.44 ps.                           | offsets.                           |                        |               |
+------+------------------------------------+------------------------------------+------------------------+---------------+
| 3    | The macro's Liberty is             | sds_sampler8 is characterised at   | plan:cell:sds_sampler8 | not built yet |
|      | characterised at VCTRL = 1.8 V     | each corner's trimmed VCTRL, which |                        |               |
|      | while the trim can lie at 1.65 V,  | becomes that corner's vctrl        |                        |               |
|      | which leaves hold and CLK to Q     | parameter.                         |                        |               |
|      | about 100 ps short.                |                                    |                        |               |
+------+------------------------------------+------------------------------------+------------------------+---------------+
| 4    | A stage that never flips inside    | The bracket widens until the bit   | plan:bench:spacing     | not built yet |
|      | its ±5 ps bracket gets offsets at  | flips. If it does not flip within  |                        |               |
|      | the bracket limits, and their      | a fixed count, the spacing figures |                        |               |
|      | differences pass dt_error and      | take failing values                |                        |               |
|      | dt_rf.                             | (dt_min_ps = −1,                   |                        |               |
|      |                                    | dt_error_pct = 100,                |                        |               |
|      |                                    | dt_rf_pct = 100).                  |                        |               |
+------+------------------------------------+------------------------------------+------------------------+---------------+
| 5    | The capture window needs a 50%     | The macro's Liberty and datasheet  | plan:cell:sds_sampler8 | not built yet |
|      | clock that no view states, and at  | give CLK a minimum high and low    | and plan:bench:prbs    |               |
|      | ss with a 40% high time stage 4    | pulse width and a minimum period,  |                        |               |
|      | reopens before the capture.        | and one PRBS run at ss uses the    |                        |               |
|      |                                    | minimum high time.                 |                        |               |
+------+------------------------------------+------------------------------------+------------------------+---------------+
