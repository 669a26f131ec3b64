strobe_pfd and strobe_pump on the loop filter, net charge of each reference cycle
* The seed option comes before the corner header, whose own seed would otherwise win.
@SEEDLINE@
.include @HEADER@
.include @ROOT@/ip/strobe_wires.inc
.include @ROOT@/ip/strobe_window.inc
.include @ROOT@/ip/strobe_devices.inc
.param mismatch=@MISMATCH@
.include @CELLS@
.include @KIT@
.param control={vmid} offset=0 edge=200p period=2.5n release=0

* SUPPLIES AND CONTROLS
vsupply vdd 0 {vdd}
vground vss 0 0
ven en_source 0 @ENABLE@
ren en_source en 1k
vcode0 code0_source 0 0
vcode1 code1_source 0 0
vcode2 code2_source 0 0
vcode3 code3_source 0 {vdd}
rcode0 code0_source code0 1k
rcode1 code1_source code1 1k
rcode2 code2_source code2 1k
rcode3 code3_source code3 1k

* EDGES
* div follows ref by the offset, so a positive offset means ref leads.
vref ref_source 0 pulse({vdd} 0 {edge} 15p 15p 1235p {period})
vdiv div_source 0 pulse({vdd} 0 {edge+offset} 15p 15p 1235p {period})
xref_driver vss vdd ref_source ref INVx2_ASAP7_75t_R
xdiv_driver vss vdd div_source div INVx2_ASAP7_75t_R

* BIAS, DETECTOR, PUMP AND FILTER
xbias vdd vss ibias_amp ibias_pump vmid strobe_bias
xdetector vdd vss ref div up upb dn dnb strobe_pfd
xpump vdd vss up upb dn dnb code0 code1 code2 code3 en ibias_pump pump_out strobe_pump
vsense pump_out vctrl 0
rfilter vctrl filter_mid {1.5k*rscale}
cfilter filter_mid 0 {160p*cscale}
cshunt vctrl 0 {5.33p*cscale}

* WIRES
Cw_ref ref 0 {cwire_block*cscale}
Cw_div div 0 {cwire_block*cscale}
Cw_up up 0 {cwire_block*cscale}
Cw_upb upb 0 {cwire_block*cscale}
Cw_dn dn 0 {cwire_block*cscale}
Cw_dnb dnb 0 {cwire_block*cscale}
Cw_en en 0 {cwire_block*cscale}
Cw_code0 code0 0 {cwire_block*cscale}
Cw_code1 code1 0 {cwire_block*cscale}
Cw_code2 code2 0 {cwire_block*cscale}
Cw_code3 code3 0 {cwire_block*cscale}
Cw_ibias ibias_pump 0 {cwire_block*cscale}
Cw_pump_out pump_out 0 {cwire_block*cscale}
Cw_vctrl vctrl 0 {cwire_block*cscale}

* START
* At ff the detector's idle nodes have almost no conductance, so it gets its state as a guess.
.ic v(vctrl)={control} v(filter_mid)={control}
.nodeset v(ref)=0 v(div)=0 v(up)=0 v(dn)=0 v(upb)={vdd} v(dnb)={vdd}
.nodeset v(xdetector.up_first)={vdd} v(xdetector.dn_first)={vdd} v(xdetector.up_second)={vdd} v(xdetector.dn_second)={vdd}
.nodeset v(xdetector.reset)=0 v(xdetector.up_early)=0 v(xdetector.dn_early)=0
.include @NODESET@

* The edges carry about 300 aC a cycle, and the default charge tolerance of 10 fC let the step
* control pass over them: the charge of a cycle then moved by 25 aC with the step limit.
.options method=trap trtol=1 chgtol=1e-16

.control
@RUNS@
.endc
.end
