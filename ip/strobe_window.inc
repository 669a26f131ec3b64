* CONTROL WINDOW
* Ring bands are measured at exactly these ends, and the pump and regulator benches read them.
.param vctrl_lo=0.35
.param vctrl_hi=0.55
.param vmid_nom=0.45
