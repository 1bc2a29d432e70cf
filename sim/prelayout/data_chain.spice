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
VA   in   vss pulse(0 {supply} 200p 50p 50p 4950p 10n)
VAN  in_n vss pulse({supply} 0 200p 50p 50p 4950p 10n)

* ------------------------------------------------------------------------------
* Chain
* ------------------------------------------------------------------------------

* X0 gives the chain real edges, X6 loads the fifth tap
X0   in in_n d0 d0_n vdd vss sds_data_delay
X1   d0 d0_n d1 d1_n vdd vss sds_data_delay
X2   d1 d1_n d2 d2_n vdd vss sds_data_delay
X3   d2 d2_n d3 d3_n vdd vss sds_data_delay
X4   d3 d3_n d4 d4_n vdd vss sds_data_delay
X5   d4 d4_n d5 d5_n vdd vss sds_data_delay
X6   d5 d5_n d6 d6_n vdd vss sds_data_delay

* Sampling latch inputs
XL1  d1   vdd vss latch_data_pin
XL1N d1_n vdd vss latch_data_pin
XL2  d2   vdd vss latch_data_pin
XL2N d2_n vdd vss latch_data_pin
XL3  d3   vdd vss latch_data_pin
XL3N d3_n vdd vss latch_data_pin
XL4  d4   vdd vss latch_data_pin
XL4N d4_n vdd vss latch_data_pin
XL5  d5   vdd vss latch_data_pin
XL5N d5_n vdd vss latch_data_pin

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

* Both edges are taken in the second period, after the chain has settled
.tran 2p 20n 0 2p
.meas tran dd_rise trig v(d2) val={supply/2} rise=1 td=10n targ v(d3) val={supply/2} rise=1 td=10n
.meas tran dd_fall trig v(d2) val={supply/2} fall=1 td=10n targ v(d3) val={supply/2} fall=1 td=10n

* Batch mode runs the analysis itself after this block, so it holds no run
.control
set num_threads=1
set rndseed=1
.endc

.end
