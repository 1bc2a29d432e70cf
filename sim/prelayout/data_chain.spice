* ==============================================================================
* data_chain.spice
* Delay of the third element in five data elements
* ==============================================================================

.include corner.inc
.include cells.spice
.include loads.spice

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------

VDD  vdd  0   {supply}
VSS  vss  0   0
VA   d0   vss pulse(0 {supply} 200p 50p 50p 1950p 4n)
VAN  d0_n vss pulse({supply} 0 200p 50p 50p 1950p 4n)

* ------------------------------------------------------------------------------
* Chain
* ------------------------------------------------------------------------------

X1   d0 d0_n d1 d1_n vdd vss sds_data_delay
X2   d1 d1_n d2 d2_n vdd vss sds_data_delay
X3   d2 d2_n d3 d3_n vdd vss sds_data_delay
X4   d3 d3_n d4 d4_n vdd vss sds_data_delay
X5   d4 d4_n d5 d5_n vdd vss sds_data_delay
X6   d5 d5_n d6 d6_n vdd vss sds_data_delay

* Sampling latch inputs, one per rail of each tap
XL1  d1   vdd vss latch_pin_load
XL1N d1_n vdd vss latch_pin_load
XL2  d2   vdd vss latch_pin_load
XL2N d2_n vdd vss latch_pin_load
XL3  d3   vdd vss latch_pin_load
XL3N d3_n vdd vss latch_pin_load
XL4  d4   vdd vss latch_pin_load
XL4N d4_n vdd vss latch_pin_load
XL5  d5   vdd vss latch_pin_load
XL5N d5_n vdd vss latch_pin_load

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.tran 2p 8.5n
.meas tran dd_rise trig v(d2) val={supply/2} rise=2 targ v(d3) val={supply/2} rise=2
.meas tran dd_fall trig v(d2) val={supply/2} fall=2 targ v(d3) val={supply/2} fall=2
.meas tran tr_tap  trig v(d3) val={0.2*supply} rise=2 targ v(d3) val={0.8*supply} rise=2
.meas tran tf_tap  trig v(d3) val={0.8*supply} fall=2 targ v(d3) val={0.2*supply} fall=2

.control
set num_threads=1
set rndseed=1
run
.endc

.end
