wake_slow slow mode, power-down release to the first valid decision
.param tclk=8u speed=0 edge=1 twindow=48u
.include wake.inc
.end
