.. ============================================================================
.. datasheet.rst
.. Datasheet of the split-delay sampler row cells
.. ============================================================================

Split-Delay Sampler Cells
=========================

The library holds the row cells of a matched-delay (Vernier) sampler in the 3.3 V domain of
IHP SG13G2, drawn with the kit's thick-oxide devices sg13_hv_nmos and sg13_hv_pmos. Every cell
is a row cell on sds_site (0.48 um by 8.40 um), ties its own well and substrate, and has Metal1
rails of 0.60 um centred on its top (VDD) and bottom (VSS) edges. The signal pins are on Metal3
tracks at y = 2.94 um (data), 3.36 um (clock) and 3.78 um (complement), and the clock element's
VCTRL is on Metal5 at y = 4.20 um.

This datasheet is begun with the five central slices and their stage array. The end cap, the
receiver, the clock buffer, the output flip-flop and the macro follow in later releases.

1 Characterisation
------------------

Every figure below comes from one run of ``make models`` (``python3 -m splitdelay.characterise
--out build/char --lib build/lib --verilog build/verilog``), which wrote the Liberty libraries
splitdelay_tt and splitdelay_ss. It simulates with ngspice the netlists that ``signoff extract``
writes, wire resistance included where the cell's sign-off entry asks for it, at the two
sign-off corners given below. The clock element is characterised at each corner's own VCTRL,
which is the trim point of the sampler architecture, and each library's header states it.

========  ========  =========  ================  =========
Corner    Models    VDD (V)    Temperature (C)   VCTRL (V)
========  ========  =========  ================  =========
tt        mos_tt    3.3        27                1.82
ss        mos_ss    3.0        125               1.84
========  ========  =========  ================  =========

Delays are taken from 50% of the input to 50% of the output, and transitions from 20% to 80%
of the swing. Every input edge has the shape that the array gives its pins: the output of a
data element at its tap load at tt, normalised to its 20% to 80% time and scaled to the table's
transition. The shape is the ``waveform`` of signoff's ``[models]`` table, so signoff's arcs
check drives the same edge. It takes 3.17 times its 20% to 80% time from start to end, and a
clock element's output differs from it by up to 0.15 of the swing at equal time (Library Input
Edge Shape, made by ``make waveform``).

The Liberty tables hold four input transitions (0.02, 0.06, 0.15 and 0.35 ns) and four loads
(2, 6, 15 and 35 fF). Every input carries max_transition at 0.35 ns, which is also the
library's default, and every output max_capacitance at 35 fF. The figures in the tables of
this datasheet are at 0.06 ns and 6 fF, the point that the Verilog models' specify blocks
carry. The transients run at a 5 ps maximum step with ngspice's KLU solver. Against a 1 ps
step, with and without KLU, a delay moved by at most 0.06 ps, a transition by 0.14 ps and a
setup by less than the 1 ps resolution of its bisection (the step test of the
characterisation, run by ``make test``).

Energy is drawn from VDD from just before the input edge until every output has settled within
1% of its rail. The load's share is taken off as the charge that the output has put on it, and
the leakage over the window is taken off too. At ss, with a 0.35 ns edge and 35 fF, a window
three times as long changes no latch's CK to Q energy by more than 0.5%. Pin capacitance is the
charge that the pin draws over its swing, with the other pin of a pair moving the other way and
a latch open. Leakage is the mean over the legal input states.

Setup and hold are bisected to 1 ps with both edges at 0.06 ns, and 2 ps plus 5% of the
bisected value is added. A hold is met only if a held Q never crosses half its swing. The
minimum pulse width is the shortest open pulse of CK, between its 50% points, after which Q has
taken new data of either sense, never falls back through half its swing, and is no more than 1%
later than after a long pulse. The same margin is added. Setup, hold and pulse width are taken
with nothing on Q. The deskew latch load test (run by ``make test``) tries the stated figures
of sds_deskew_latch again with each load of the tables on Q, from 2 fF to 35 fF, at both
corners. Data that meets the setup is taken, data that meets the hold is kept without Q
crossing half its swing, and the minimum high pulse takes data of either sense at every load.

The characterisation has these limits. Setup, hold and pulse width are given at one clock
transition only. The bisections assume that a longer interval always helps, and a second flip
would not be seen. After a high pulse of the minimum width, Q of sds_deskew_latch comes later
than after a long pulse by at most 0.9% with up to 6 fF on Q, but by up to 5.3% with 15 fF and
10.0% with 35 fF (falling data at ss, in the same test). Loads above 35 fF and transitions
above 0.35 ns lie outside the tables.

2 sds_tap
---------

sds_tap is the well and substrate tie that fills row ends and gaps. It holds an NMOS gate
capacitor between its rails. It is 4 sites wide (1.92 um, 16.13 um²), has the ports VDD and
VSS only, and no timing. Its leakage is below 1 pW at both corners.

3 sds_data_delay
----------------

sds_data_delay is the differential data element, Y = A and Y_N = A_N. Y is driven by the
inverter on A_N and Y_N by the one on A, and a keeper couples the two outputs, so rising and
falling data see the same circuit with the halves exchanged. A and A_N must be complementary.
The cell is 28 sites wide (13.44 um, 112.90 um²), and its ports are given below.

=====  =========  ==============================
Port   Direction  Use
=====  =========  ==============================
A      input      data
A_N    input      complement of A
Y      output     data tap, Y = A
Y_N    output     complement tap, Y_N = A_N
VDD    supply     3.3 V
VSS    supply     ground
=====  =========  ==============================

Its figures are given below, with both outputs loaded.

=====================================  ======  ======  =====
Figure                                 tt      ss      Unit
=====================================  ======  ======  =====
A_N to Y delay, Y rising               105.3   146.8   ps
A_N to Y delay, Y falling              109.7   149.0   ps
A to Y_N delay, Y_N rising             106.1   147.9   ps
A to Y_N delay, Y_N falling            110.4   150.2   ps
Y transition, rising                   89.8    130.8   ps
Y transition, falling                  85.4    125.2   ps
A capacitance                          6.26    6.03    fF
A_N capacitance                        6.34    6.11    fF
Leakage                                2.2     241     pW
=====================================  ======  ======  =====

In a chain whose taps each carry the next data element and a sampling-latch data pin modelled
as gates (NMOS 1.0 um, PMOS 2.0 um, l = 0.45 um), the element's delay Dd is 161.5 ps at tt and
235.9 ps at ss, and its rise − fall is 0.06 ps at both corners (signoff bench data_delay).

4 sds_clock_delay
-----------------

sds_clock_delay is the current-starved clock element, Y = A. VCTRL starves the pull-down of
both of its inverters, so a higher VCTRL gives a shorter delay. It is 28 sites wide (13.44 um,
112.90 um²), and its ports are given below.

=====  =========  ==============================================
Port   Direction  Use
=====  =========  ==============================================
A      input      clock
VCTRL  input      delay control, 1.2 V to 2.5 V, on Metal5
Y      output     clock tap, Y = A
VDD    supply     3.3 V
VSS    supply     ground
=====  =========  ==============================================

Its figures at each corner's VCTRL are given below.

=====================================  ======  ======  =====
Figure                                 tt      ss      Unit
=====================================  ======  ======  =====
A to Y delay, Y rising                 152.3   209.3   ps
A to Y delay, Y falling                117.2   166.7   ps
Y transition, rising                   43.5    62.4    ps
Y transition, falling                  56.8    77.5    ps
A capacitance                          15.11   14.45   fF
VCTRL capacitance                      14.38   13.82   fF
Leakage                                3.1     321     pW
=====================================  ======  ======  =====

In a chain whose taps each carry the next clock element and two latch clock pins modelled as
gates (NMOS 0.3 um, PMOS 0.6 um, l = 0.45 um), Dc is 181.6 ps at tt and 255.7 ps at ss. Its
delay at VCTRL = 1.2 V over that at 2.5 V is 2.75 at tt and 2.67 at ss, and the largest
rise − fall of Dc over that range is 5.6 ps at tt and 7.6 ps at ss (signoff bench clock_delay).
The latches' own clock pins and the tap wiring slow the falling edge further, so on the taps of
sds_stage4 the rise − fall is larger, most at 1.2 V.

5 sds_sample_latch
------------------

sds_sample_latch is the differential sampling latch. It follows D and D_N while CK is low and
decides on the rising edge of CK, and its storage nodes are buffered from Q. D and D_N must be
complementary. It is 28 sites wide (13.44 um, 112.90 um²), and its ports are given below.

=====  =========  ==============================================
Port   Direction  Use
=====  =========  ==============================================
D      input      data, from the data tap
D_N    input      complement of D
CK     input      clock, from the clock tap; transparent while low
Q      output     sample
VDD    supply     3.3 V
VSS    supply     ground
=====  =========  ==============================================

Its figures are given below. A negative setup means that data arriving after the rising edge
of CK is still taken. D_N has the same arcs, setup and hold as D with its edges exchanged, so a
rising D_N has the figures of a falling D.

=====================================  ======  ======  =====
Figure                                 tt      ss      Unit
=====================================  ======  ======  =====
D to Q delay (CK low), Q rising        377.7   569.3   ps
D to Q delay (CK low), Q falling       306.9   467.2   ps
CK falling to Q, Q rising              644.8   983.8   ps
CK falling to Q, Q falling             474.6   731.8   ps
Q transition, rising                   85.1    133.0   ps
Q transition, falling                  76.9    116.6   ps
Setup to CK rising, D rising           −30.1   −30.1   ps
Setup to CK rising, D falling          −29.2   −30.1   ps
Hold from CK rising, D rising          64.1    87.7    ps
Hold from CK rising, D falling         37.5    38.5    ps
Minimum CK low pulse                   301.0   467.1   ps
D capacitance                          6.18    5.94    fF
D_N capacitance                        6.26    6.01    fF
CK capacitance                         2.85    2.78    fF
Leakage                                4.3     494     pW
=====================================  ======  ======  =====

The instant at which it decides is the same for rising and falling data within 0.17 ps at both
corners, when driven by extracted data and clock elements (Sampling Latch Flip Offset,
section 3, made by ``make sample-latch``).

6 sds_deskew_latch
------------------

sds_deskew_latch is a static latch, transparent while CK is high. It holds the sample of
stages 0 to 3 for the second half of the clock period. While CK is high a clocked inverter
drives D onto the storage node, and while CK is low an inner inverter and a second clocked
inverter hold it. Q is driven from the storage node by an inverter of its own, so the load on
Q lies outside the loop and cannot change what the latch stores. It is 28 sites wide
(13.44 um, 112.90 um²), and its ports are given below.

=====  =========  ==============================================
Port   Direction  Use
=====  =========  ==============================================
D      input      data, from the sampling latch
CK     input      clock, from the clock tap; transparent while high
Q      output     held sample
VDD    supply     3.3 V
VSS    supply     ground
=====  =========  ==============================================

Its figures are given below.

=====================================  ======  ======  =====
Figure                                 tt      ss      Unit
=====================================  ======  ======  =====
D to Q delay (CK high), Q rising       245.9   370.9   ps
D to Q delay (CK high), Q falling      295.6   458.4   ps
CK rising to Q, Q rising               432.8   653.0   ps
CK rising to Q, Q falling              361.8   549.9   ps
Q transition, rising                   93.0    145.1   ps
Q transition, falling                  98.8    149.8   ps
Setup to CK falling, D rising          43.4    65.0    ps
Setup to CK falling, D falling         130.6   206.5   ps
Hold from CK falling, D rising         24.1    38.5    ps
Hold from CK falling, D falling        −113.4  −182.1  ps
Minimum CK high pulse                  255.1   386.6   ps
D capacitance                          3.65    3.52    fF
CK capacitance                         2.68    2.61    fF
Leakage                                1.6     199     pW
=====================================  ======  ======  =====


7 Timing with OpenSTA
---------------------

Each output's arcs start at the pins whose transistors drive it. In sds_data_delay that is A_N
for Y and A for Y_N, both negative unate, and in sds_sample_latch both D (positive unate) and
D_N (negative unate) reach Q while CK is low. The tables are taken with both pins of a pair
switching together, as they do in the array, and the Verilog models carry the same paths. Each
pin of a pair carries the whole energy of the pair's switching, because it is drawn once
whichever pin is named, so a power tool that toggles both pins of a pair counts it twice.

A chain of five extracted elements, timed in OpenSTA with these libraries and in ngspice, gives
the delays below, from the first element's input to the fifth one's output (OpenSTA against
ngspice on the row cells, section 1, made by ``make sta-chains``).

=====================  ==========  ==========  ==========  ==========
Chain and edge of A    tt ngspice  tt OpenSTA  ss ngspice  ss OpenSTA
=====================  ==========  ==========  ==========  ==========
data, rise, to Y       581.7 ps    604.8 ps    855.3 ps    881.9 ps
data, fall, to Y       580.9 ps    605.2 ps    856.0 ps    885.4 ps
clock, rise            850.5 ps    881.7 ps    1191.0 ps   1230.9 ps
clock, fall            813.7 ps    806.2 ps    1153.5 ps   1142.8 ps
=====================  ==========  ==========  ==========  ==========

Every chain figure is within 4.2% of ngspice. A Liberty arc cannot describe skew between the
pins of a pair. With A_N 40 ps after A, the keeper pulls Y forward and holds Y_N back, so at tt
Y arrives 11 to 15 ps earlier and Y_N 12 to 17 ps later than OpenSTA gives, and the error
changes sign with the skew (section 2 of the same report). A driver that gives A and A_N skew
must be timed with that error in mind.


8 sds_stage4
------------

sds_stage4 is the sampler's stage array, the first product of the tiler that will draw the
macro. It abuts the four central rows as the routed block stacks them (deskew latch, clock,
sampling latch and data, from the bottom, the clock and data rows flipped), with four stage
columns, a dummy column and an sds_tap at each row end. It is 71.04 um by 33.60 um
(2431 um²). Every stage column carries the same Metal4 taps: from the data element's Y and
Y_N straight down onto the sampling latch's D and D_N, and from the clock element's Y to both
latches' CK over short Metal3 jogs. VCTRL runs on Metal5 over the clock row between two VSS
shields. Its ports are given below.

==========  =========  ==============================================
Port        Direction  Use
==========  =========  ==============================================
D, D_N      input      complementary data, into data element 0
CLK         input      clock, into clock element 0
VCTRL       input      control voltage of every clock element
Q0 to Q3    output     sampling latches' outputs
QD0 to QD3  output     deskew latches' outputs
VDD         supply     3.3 V
VSS         supply     ground
==========  =========  ==============================================

Stage i samples data tap i with clock tap i, the outputs of the i-th elements of the two
chains, so stage i + 1 samples Δt = Dc − Dd after stage i. The array passes the kit's LVS and
signoff's drc, lvs and extraction, and it is a measurement array with no LEF or Liberty.

The stage bench (Stage Array Trim and Flip Offsets, made by ``make stage``) trims VCTRL on the
tap arrivals with every latch holding, then steps each stage's flip for both data edges, with
the offsets taken from the crossing of D and D_N at the array's pins. The figures of the
present cells are given below. The specification's spacing rows bind the macro, and are given
beside them only for comparison.

===============================================  ========  ========  ==============
Figure                                           tt        ss        Row's bound
===============================================  ========  ========  ==============
Trimmed VCTRL                                    1.849 V   1.870 V   1.2 to 2.5 V
Trimmed VCTRL less the corner's VCTRL            +0.029 V  +0.030 V  at most 0.03 V
Tap-arrival Δt at the corner's VCTRL             23.3 ps   24.1 ps
Mean stepped Δt after the trim                   18.2 ps   18.5 ps   19 to 21 ps
Largest error of a stepped Δt from 20 ps         11.2%     10.4%     at most 10%
Smallest stepped Δt                              17.8 ps   17.9 ps   above 0 ps
Largest rise − fall of a stepped Δt              2.5%      4.0%      under 5%
Largest rise − fall of a flip offset             1.08 ps   2.02 ps   under 1 ps
Largest stepped less tap-arrival Δt              2.24 ps   1.70 ps   at most 1 ps
Latch's own offset, rising and falling data      35.4 ps   38.8 ps
                                                 35.8 ps   39.3 ps
===============================================  ========  ========  ==============

The trim sets the tap-arrival Δt to 20 ps, but the stepped Δt is 1.2 to 2.2 ps shorter in
every stage, so every spacing figure but the smallest Δt and its rise − fall misses its row. A
data tap is slower when the latch behind it is open, and when a stage flips the latches of the
earlier stages hold while those of the later ones are still open. Tap arrivals taken with every
latch open give a Δt 1.7 ps (tt) and 2.3 ps (ss) below the stepped one, so the stepped Δt lies
between the two phases (section 5 of the same report). The rise − fall offset grows by about
0.4 ps a stage at tt and 0.6 ps at ss. These figures are the reference for the redraw of the
sampling latch and the clock element.
