strobe_pfd on its pump, one ref and div edge pair
.include @HEADER@
.include @ROOT@/ip/strobe_wires.inc
.include @ROOT@/ip/strobe_window.inc
.include @ROOT@/ip/strobe_devices.inc
.include @CELLS@
.include @KIT@
.param offset=@OFFSET@

* SUPPLIES
vsupply vdd 0 {vdd}
vground vss 0 0

* EDGES
* div follows ref by the offset, so a positive offset means ref leads.
vref ref_source 0 pulse({vdd} 0 100p 15p 15p 1235p 2500p)
vdiv div_source 0 pulse({vdd} 0 {100p+offset} 15p 15p 1235p 2500p)
xref_driver vss vdd ref_source ref INVx2_ASAP7_75t_R
xdiv_driver vss vdd div_source div INVx2_ASAP7_75t_R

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

* The detector has no defined state while ref or div is high, so both start low.
.nodeset v(ref)=0 v(div)=0 v(up)=0 v(dn)=0 v(upb)={vdd} v(dnb)={vdd}
.options method=trap
.tran 1p 400p 0 1p

.meas tran supply_v param='vdd'
.meas tran end_v find v(vdd) at=400p

.control
run
write @RUN@/@NAME@.raw v(up) v(upb) v(dn) v(dnb)
.endc
.end
