wake fast mode, power-down release to the first valid decision
.param tclk=1u speed=1 edge=1 twindow=6u
.include wake.inc
.end
