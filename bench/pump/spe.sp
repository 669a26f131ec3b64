strobe_pfd and strobe_pump on the loop filter, net charge of one reference cycle
* The seed option must come before the corner header, whose own seed would otherwise win.
@SEEDLINE@
.include @HEADER@
.include @ROOT@/ip/strobe_wires.inc
.include @ROOT@/ip/strobe_window.inc
.include @ROOT@/ip/strobe_devices.inc
.param mismatch=@MISMATCH@
.include @CELLS@
.include @KIT@
.param control=@VCTRL@ offset=@OFFSET@ edge=60p window=200p period=2.5n

* SUPPLIES AND REFERENCE
vsupply vdd 0 {vdd}
vground vss 0 0
iref vdd ibias {10u/rscale}
ven en 0 {@ENABLE@*vdd}
vcode0 code0 0 {@BIT0@*vdd}
vcode1 code1 0 {@BIT1@*vdd}
vcode2 code2 0 {@BIT2@*vdd}
vcode3 code3 0 {@BIT3@*vdd}

* EDGES
* div follows ref by the offset, so a positive offset means ref leads.
vref ref_source 0 pulse({vdd} 0 {edge} 15p 15p 1235p {period})
vdiv div_source 0 pulse({vdd} 0 {edge+offset} 15p 15p 1235p {period})
xref_driver vss vdd ref_source ref INVx2_ASAP7_75t_R
xdiv_driver vss vdd div_source div INVx2_ASAP7_75t_R

* DETECTOR, PUMP AND FILTER
xdetector vdd vss ref div up upb dn dnb strobe_pfd
xpump vdd vss up upb dn dnb code0 code1 code2 code3 en ibias pump_out strobe_pump
vsense pump_out vctrl 0
rfilter vctrl filter_mid {3k*rscale}
cfilter filter_mid 0 {80p*cscale}
cshunt vctrl 0 {2.67p*cscale}

* WIRES
Cw_ref ref 0 {cwire_block*cscale}
Cw_div div 0 {cwire_block*cscale}
Cw_up up 0 {cwire_block*cscale}
Cw_upb upb 0 {cwire_block*cscale}
Cw_dn dn 0 {cwire_block*cscale}
Cw_dnb dnb 0 {cwire_block*cscale}
Cw_ibias ibias 0 {cwire_block*cscale}
Cw_pump_out pump_out 0 {cwire_block*cscale}

.ic v(vctrl)={control} v(filter_mid)={control}
.nodeset v(ref)=0 v(div)=0 v(up)=0 v(dn)=0 v(upb)={vdd} v(dnb)={vdd} v(ibias)=0.4
.options method=trap
.tran 1p {edge+window} 0 1p

* CHARGE
* The charge of the edge pair is read from the filter capacitors, which the trapezoidal
* ringing of the branch current does not touch. The rest of the cycle is idle, so its
* charge is the operating-point current times the remaining time.
.meas tran idle_a find i(vsense) at=1p
.meas tran ctrl_0 find v(vctrl) at={edge-40p}
.meas tran mid_0 find v(filter_mid) at={edge-40p}
.meas tran out_0 find v(pump_out) at={edge-40p}
.meas tran ctrl_1 find v(vctrl) at={edge+window}
.meas tran mid_1 find v(filter_mid) at={edge+window}
.meas tran out_1 find v(pump_out) at={edge+window}
.meas tran charge_ac param='1e18*(cscale*(2.67p*(ctrl_1-ctrl_0)+80p*(mid_1-mid_0)+cwire_block*(out_1-out_0))+idle_a*(period-window-40p))'
.meas tran up_ps trig v(up) val={vdd/2} rise=1 targ v(up) val={vdd/2} fall=1
.meas tran dn_ps trig v(dn) val={vdd/2} rise=1 targ v(dn) val={vdd/2} fall=1
.meas tran end_v find v(vdd) at={edge+window}
.end
