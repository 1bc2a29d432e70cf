* ==============================================================================
* clock_chain.spice
* Delay of the third element in five clock elements
* ==============================================================================

.include corner.inc
.include cells.spice
.include loads.spice

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------

VDD  vdd   0   {supply}
VSS  vss   0   0
VC   vctrl vss {vctrl}
VA   c0    vss pulse(0 {supply} 200p 50p 50p 4950p 10n)

* ------------------------------------------------------------------------------
* Chain
* ------------------------------------------------------------------------------

* X6 loads the fifth tap
X1   c0 vctrl c1 vdd vss sds_clock_delay
X2   c1 vctrl c2 vdd vss sds_clock_delay
X3   c2 vctrl c3 vdd vss sds_clock_delay
X4   c3 vctrl c4 vdd vss sds_clock_delay
X5   c4 vctrl c5 vdd vss sds_clock_delay
X6   c5 vctrl c6 vdd vss sds_clock_delay

* Sampling and deskew latch clocks
XS1  c1 vdd vss latch_clock_pin
XK1  c1 vdd vss latch_clock_pin
XS2  c2 vdd vss latch_clock_pin
XK2  c2 vdd vss latch_clock_pin
XS3  c3 vdd vss latch_clock_pin
XK3  c3 vdd vss latch_clock_pin
XS4  c4 vdd vss latch_clock_pin
XK4  c4 vdd vss latch_clock_pin
XS5  c5 vdd vss latch_clock_pin
XK5  c5 vdd vss latch_clock_pin

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.tran 2p 20n 0 2p
.meas tran dc_rise trig v(c2) val={supply/2} rise=1 td=10n targ v(c3) val={supply/2} rise=1 td=10n
.meas tran dc_fall trig v(c2) val={supply/2} fall=1 td=10n targ v(c3) val={supply/2} fall=1 td=10n

.control
set num_threads=1
set rndseed=1
.endc

.end
