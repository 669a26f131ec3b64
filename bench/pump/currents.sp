strobe_pump held in one steering state, currents into a fixed vctrl
.include @HEADER@
.include @ROOT@/ip/strobe_wires.inc
.include @ROOT@/ip/strobe_window.inc
.include @ROOT@/ip/strobe_devices.inc
.include @CELLS@
.param control={vmid}

* SUPPLIES AND CONTROLS
* Every pin through 1 kOhm, as from a logic output; the runs below set the sources.
vsupply vdd 0 {vdd}
vground vss 0 0
ven en_source 0 {vdd}
vup up_source 0 0
vupb upb_source 0 {vdd}
vdn dn_source 0 0
vdnb dnb_source 0 {vdd}
vcode0 code0_source 0 0
vcode1 code1_source 0 0
vcode2 code2_source 0 0
vcode3 code3_source 0 {vdd}
ren en_source en 1k
rup up_source up 1k
rupb upb_source upb 1k
rdn dn_source dn 1k
rdnb dnb_source dnb 1k
rcode0 code0_source code0 1k
rcode1 code1_source code1 1k
rcode2 code2_source code2 1k
rcode3 code3_source code3 1k

* BIAS AND PUMP
xbias vdd vss ibias_amp ibias_pump vmid strobe_bias
xpump vdd vss up upb dn dnb code0 code1 code2 code3 en ibias_pump vctrl strobe_pump
vcontrol vctrl 0 {control}

* WIRES
Cw_ibias ibias_pump 0 {cwire_block*cscale}
Cw_vctrl vctrl 0 {cwire_block*cscale}

.include @ROOT@/bench/pump/guess.inc

.control
@RUNS@
.endc
.end
