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
VA   c0    vss pulse(0 {supply} 200p 50p 50p 9950p 20n)

* ------------------------------------------------------------------------------
* Chain
* ------------------------------------------------------------------------------

X1   c0 vctrl c1 vdd vss sds_clock_delay
X2   c1 vctrl c2 vdd vss sds_clock_delay
X3   c2 vctrl c3 vdd vss sds_clock_delay
X4   c3 vctrl c4 vdd vss sds_clock_delay
X5   c4 vctrl c5 vdd vss sds_clock_delay
X6   c5 vctrl c6 vdd vss sds_clock_delay

* Sampling and deskew latch clocks on each tap
XS1  c1 vdd vss latch_pin_load
XK1  c1 vdd vss latch_pin_load
XS2  c2 vdd vss latch_pin_load
XK2  c2 vdd vss latch_pin_load
XS3  c3 vdd vss latch_pin_load
XK3  c3 vdd vss latch_pin_load
XS4  c4 vdd vss latch_pin_load
XK4  c4 vdd vss latch_pin_load
XS5  c5 vdd vss latch_pin_load
XK5  c5 vdd vss latch_pin_load

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.tran 5p 40.5n
.meas tran dc_rise trig v(c2) val={supply/2} rise=2 targ v(c3) val={supply/2} rise=2
.meas tran dc_fall trig v(c2) val={supply/2} fall=2 targ v(c3) val={supply/2} fall=2
.meas tran tr_tap  trig v(c3) val={0.2*supply} rise=2 targ v(c3) val={0.8*supply} rise=2
.meas tran tf_tap  trig v(c3) val={0.8*supply} fall=2 targ v(c3) val={0.2*supply} fall=2

.control
set num_threads=1
set rndseed=1
run
.endc

.end
