strobe_pump on the loop filter, one long up pulse then one long down pulse
.include @HEADER@
.include @ROOT@/ip/strobe_wires.inc
.include @ROOT@/ip/strobe_window.inc
.include @ROOT@/ip/strobe_devices.inc
.include @CELLS@
.include @KIT@
.param control=@VCTRL@

* SUPPLIES AND REFERENCE
vsupply vdd 0 {vdd}
vground vss 0 0
iref vdd ibias {10u/rscale}
ven en 0 {vdd}
vcode0 code0 0 {@BIT0@*vdd}
vcode1 code1 0 {@BIT1@*vdd}
vcode2 code2 0 {@BIT2@*vdd}
vcode3 code3 0 {@BIT3@*vdd}

* STEERING SIGNALS
* Each pair comes from two kit inverters, so up lags upb by one gate; over a 400 ps pulse
* that shifts nothing in the middle of the window.
vup_source up_source 0 pulse(0 {vdd} 100p 15p 15p 400p 2500p)
vdn_source dn_source 0 pulse(0 {vdd} 700p 15p 15p 400p 2500p)
xupb_driver vss vdd up_source upb INVx2_ASAP7_75t_R
xup_driver vss vdd upb up INVx2_ASAP7_75t_R
xdnb_driver vss vdd dn_source dnb INVx2_ASAP7_75t_R
xdn_driver vss vdd dnb dn INVx2_ASAP7_75t_R

* PUMP AND FILTER
xpump vdd vss up upb dn dnb code0 code1 code2 code3 en ibias pump_out strobe_pump
vsense pump_out vctrl 0
rfilter vctrl filter_mid {3k*rscale}
cfilter filter_mid 0 {80p*cscale}
cshunt vctrl 0 {2.67p*cscale}

* WIRES
Cw_up up 0 {cwire_block*cscale}
Cw_upb upb 0 {cwire_block*cscale}
Cw_dn dn 0 {cwire_block*cscale}
Cw_dnb dnb 0 {cwire_block*cscale}
Cw_ibias ibias 0 {cwire_block*cscale}
Cw_pump_out pump_out 0 {cwire_block*cscale}

.ic v(vctrl)={control} v(filter_mid)={control}
.nodeset v(up)=0 v(dn)=0 v(upb)={vdd} v(dnb)={vdd}
.options method=trap
.tran 1p 1200p 0 1p

* Averages over 200 ps in the middle of each pulse, against the idle current before it.
.meas tran idle_a avg i(vsense) from=20p to=90p
.meas tran up_avg avg i(vsense) from=250p to=450p
.meas tran dn_avg avg i(vsense) from=850p to=1050p
.meas tran up_ua param='1e6*(up_avg-idle_a)'
.meas tran dn_ua param='-1e6*(dn_avg-idle_a)'
.meas tran end_v find v(vdd) at=1200p
.end
