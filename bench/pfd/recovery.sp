strobe_pfd on its pump, an edge of one input at a gap after the reset that the other input starts
.include @HEADER@
.include @ROOT@/ip/strobe_wires.inc
.include @ROOT@/ip/strobe_window.inc
.include @ROOT@/ip/strobe_devices.inc
.include @CELLS@
.include @KIT@
* The probed input rises at 100 ps, which sets its flop, and again one gap after the other input's
* single edge at 1.3 ns, which starts the reset.
.param gap=100p

* SUPPLIES
vsupply vdd 0 {vdd}
vground vss 0 0

* EDGES
vprobe probe_source 0 pulse({vdd} 0 100p 15p 15p 585p {1.2n+gap})
vsingle single_source 0 pulse({vdd} 0 1.3n 15p 15p 1.235n 1)
xprobe_driver vss vdd probe_source @PROBED@ INVx2_ASAP7_75t_R
xsingle_driver vss vdd single_source @OTHER@ INVx2_ASAP7_75t_R

* DETECTOR AND PUMP
xdetector vdd vss ref div up upb dn dnb strobe_pfd
xpump vdd vss up upb dn dnb code0 code1 code2 code3 vdd ibias vctrl strobe_pump
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 {vdd}
iref vdd ibias {10u/rscale}
vcontrol vctrl 0 {vmid}

* WIRES
Cw_ref ref 0 {cwire_block*cscale}
Cw_div div 0 {cwire_block*cscale}
Cw_up up 0 {cwire_block*cscale}
Cw_upb upb 0 {cwire_block*cscale}
Cw_dn dn 0 {cwire_block*cscale}
Cw_dnb dnb 0 {cwire_block*cscale}
Cw_ibias ibias 0 {cwire_block*cscale}
Cw_vctrl vctrl 0 {cwire_block*cscale}

* The detector has no defined state while ref or div is high, so both start low. At ff the start
* fails without a 10 GOhm shunt on every node.
.nodeset v(ref)=0 v(div)=0 v(up)=0 v(dn)=0 v(upb)={vdd} v(dnb)={vdd}
.options method=trap rshunt=1e10
.control
@RUNS@
.endc
.end
