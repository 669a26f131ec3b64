* CONTROL WINDOW
* Ring bands are measured at exactly these ends, and the pump and regulator benches read them.
.param vctrl_lo=0.35
.param vctrl_hi=0.55
* VMID is the bias divider's tap (200k, 50k, 450k), 9/14 of the corner's supply at any rscale.
.param vmid={vdd*9/14}
