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

This datasheet is begun with the five central slices. The end cap, the receiver, the clock
buffer, the output flip-flop and the macro follow in later releases.

1 Characterisation
------------------

Every figure below comes from one run of ``make models`` (``python3 -m splitdelay.characterise
--out build/char --lib build/lib --verilog build/verilog``), which wrote the Liberty libraries
splitdelay_tt and splitdelay_ss. It simulates with ngspice the netlists that ``signoff extract``
writes, wire resistance included where the cell's sign-off entry asks for it, at the two
sign-off corners given below. The clock element is characterised at each corner's own VCTRL,
which is the trim point of the sampler architecture.

========  ========  =========  ================  =========
Corner    Models    VDD (V)    Temperature (C)   VCTRL (V)
========  ========  =========  ================  =========
tt        mos_tt    3.3        27                1.82
ss        mos_ss    3.0        125               1.84
========  ========  =========  ================  =========

Delays are taken from 50% of the input to 50% of the output, and transitions from 20% to 80%
of the swing. The input is a straight ramp whose 20% to 80% time is the table's transition.
The Liberty tables hold four input transitions (0.02, 0.06, 0.15 and 0.35 ns) and four loads
(2, 6, 15 and 35 fF). The figures in the tables of this datasheet are at 0.06 ns and 6 fF, the
point that the Verilog models' specify blocks carry. Pin capacitance is the charge that the pin
draws over its swing, and leakage is the mean over the legal input states. Setup and hold are
bisected to 1 ps with both edges at 0.06 ns, and 2 ps plus 5% of the bisected value is added.
A hold is met only if a held Q never crosses half its swing.

The characterisation has these limits. Setup and hold are given at that one point only. The
capacitance of D, D_N, A or A_N is taken with its complement held, so both inputs of the pair
are high in the middle of the swing. The bisection of setup and hold assumes that a later data
edge always makes the hold and an earlier one the setup, and a second flip would not be seen.
Loads above 35 fF and transitions above 0.35 ns lie outside the tables, although the library's
default maximum transition is 1 ns.

2 sds_tap
---------

sds_tap is the well and substrate tie that fills row ends and gaps. It holds an NMOS gate
capacitor between its rails. It is 4 sites wide (1.92 um, 16.13 um²), has the ports VDD and
VSS only, and no timing. Its leakage is below 1 pW at both corners.

3 sds_data_delay
----------------

sds_data_delay is the differential data element, Y = A and Y_N = A_N. Its keeper-coupled
inverters give rising and falling data the same circuit with the halves exchanged. A and A_N
must be complementary. The cell is 28 sites wide (13.44 um, 112.90 um²), and its ports are
given below.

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

Its figures are given below.

=====================================  ======  ======  =====
Figure                                 tt      ss      Unit
=====================================  ======  ======  =====
A to Y delay, Y rising                 97.7    133.9   ps
A to Y delay, Y falling                100.0   135.8   ps
A_N to Y_N delay, Y_N rising           98.1    134.4   ps
A_N to Y_N delay, Y_N falling          100.3   136.3   ps
Y transition, rising                   71.7    105.6   ps
Y transition, falling                  68.2    101.2   ps
A capacitance                          6.01    5.79    fF
A_N capacitance                        6.17    5.95    fF
Leakage                                2.2     241     pW
=====================================  ======  ======  =====

In the chain, with a data element and a sampling-latch data pin on each tap, the element's
delay Dd is 161.5 ps at tt and 235.9 ps at ss, and its rise − fall is 0.06 ps at both corners
(signoff bench data_delay).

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
A to Y delay, Y rising                 153.9   210.8   ps
A to Y delay, Y falling                118.5   167.2   ps
Y transition, rising                   43.2    62.3    ps
Y transition, falling                  56.6    77.3    ps
A capacitance                          15.11   14.45   fF
VCTRL capacitance                      14.38   13.81   fF
Leakage                                3.1     321     pW
=====================================  ======  ======  =====

In the chain, with a clock element, a sampling-latch clock pin and a deskew-latch clock pin on
each tap, Dc is 181.6 ps at tt and 255.7 ps at ss. Its delay at VCTRL = 1.2 V over that at
2.5 V is 2.75 at tt and 2.67 at ss, and the largest rise − fall of Dc over that range is 5.6 ps
at tt and 7.6 ps at ss (signoff bench clock_delay).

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
of CK is still taken.

=====================================  ======  ======  =====
Figure                                 tt      ss      Unit
=====================================  ======  ======  =====
D to Q delay (CK low), Q rising        377.5   569.1   ps
D to Q delay (CK low), Q falling       307.4   467.4   ps
CK falling to Q, Q rising              644.8   983.8   ps
CK falling to Q, Q falling             474.6   731.9   ps
Q transition, rising                   85.0    132.9   ps
Q transition, falling                  76.7    116.5   ps
Setup to CK rising, D rising           −29.2   −30.1   ps
Setup to CK rising, D falling          −29.2   −29.2   ps
Hold from CK rising, D rising          64.1    88.8    ps
Hold from CK rising, D falling         37.5    37.5    ps
D capacitance                          6.31    6.06    fF
D_N capacitance                        6.36    6.11    fF
CK capacitance                         2.85    2.78    fF
Leakage                                4.3     494     pW
=====================================  ======  ======  =====

The instant at which it decides is the same for rising and falling data within 0.17 ps at both
corners, when driven by extracted data and clock elements (Sampling Latch Flip Offset,
section 3, made by ``make sample-latch``).

6 sds_deskew_latch
------------------

sds_deskew_latch is a static latch, transparent while CK is high. It holds the sample of
stages 0 to 3 for the second half of the clock period. It is 28 sites wide (13.44 um,
112.90 um²), and its ports are given below.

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
D to Q delay (CK high), Q rising       224.5   339.8   ps
D to Q delay (CK high), Q falling      260.0   397.3   ps
CK rising to Q, Q rising               412.7   623.1   ps
CK rising to Q, Q falling              325.7   486.2   ps
Q transition, rising                   114.6   177.8   ps
Q transition, falling                  103.4   153.8   ps
Setup to CK falling, D rising          −38.4   −60.7   ps
Setup to CK falling, D falling         110.1   169.6   ps
Hold from CK falling, D rising         47.7    72.3    ps
Hold from CK falling, D falling        −88.4   −141.2  ps
D capacitance                          3.65    3.52    fF
CK capacitance                         2.68    2.61    fF
Leakage                                1.3     170     pW
=====================================  ======  ======  =====
