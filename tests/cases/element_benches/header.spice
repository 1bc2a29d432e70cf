* Stand-in for the header that signoff writes, never read by the stand-in simulator
.temp 27
.param vdd=3.3
.param vctrl=1.82
