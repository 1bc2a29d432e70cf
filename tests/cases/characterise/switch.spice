* ==============================================================================
* switch.spice
* Stand-in for sds_clock_delay, switched pull-up and pull-down
* ==============================================================================

* The switches turn at half the supply, taken from a 2 Mohm divider. The
* divider is the only path from VDD to VSS, so it sets the leakage.
.subckt sds_clock_delay A VCTRL Y VDD VSS
RT VDD  HALF 1meg
RB HALF VSS  1meg
S1 VDD  UP   A    HALF pull_up
RU UP   Y    20k
S2 DOWN VSS  HALF A    pull_down
RD Y    DOWN 10k
.model pull_up   sw vt=0 ron=1 roff=1e12
.model pull_down sw vt=0 ron=1 roff=1e12
.ends
