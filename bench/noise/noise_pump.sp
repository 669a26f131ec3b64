charge pump at code 8 with both sides on, its current noise into VCTRL held at the lock point
.include @HEADER@
.include @ROOT@/ip/strobe_wires.inc
.include @ROOT@/ip/strobe_window.inc
.include @ROOT@/ip/strobe_devices.inc
.include @CELLS@

* KLU gives wrong .noise results, so this deck keeps the default solver
.options sparse

.param control=@VCTRL@

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Xbias vdd 0 ibias_amp ibias_pump vmid strobe_bias

* STEERING, CODE AND ENABLE
* Both sides steer into VCTRL, as during the detector's reset pulse in lock.
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 {vdd}
Vdnb dnb 0 0
Vicp3 icp3 0 {vdd}
Vicp_low icp_low 0 0
Ven en 0 {vdd}

* PUMP
* VCTRL is held by a source, whose current noise a unit CCVS turns into a voltage for .noise.
Xpump vdd 0 up upb dn dnb icp_low icp_low icp_low icp3 en ibias_pump vctrl strobe_pump
Vcontrol vctrl 0 dc {control} ac 1
Hsense sense 0 Vcontrol 1

* WIRES
Cw_vctrl vctrl 0 {cwire_block*cscale}
Cw_vmid vmid 0 {cwire_block*cscale}
Cw_ibias_amp ibias_amp 0 {cwire_block*cscale}
Cw_ibias_pump ibias_pump 0 {cwire_block*cscale}

* START
* The bias has a second, dead state, so its operating point is started from the live one.
.nodeset v(xbias.core)=0.3 v(xbias.pgate)=0.33 v(xbias.rgate)=0.32 v(xbias.sense)={vdd*5/7} v(ibias_amp)=0.36
.nodeset v(ibias_pump)=0.41 v(xbias.kick)=0.03 v(xbias.rdiode)={vdd/2} v(xbias.rtail)=0.18 v(xbias.vref)={vdd*5/7}
.nodeset v(vmid)={vdd*9/14} v(xbias.rdeg)=0.15
.nodeset v(xpump.dump)={control} v(xpump.buffer_out)={vdd-0.25} v(xpump.buffer_mirror)={vdd-0.25}
.nodeset v(xpump.vbp)={vdd-0.45} v(xpump.vbn)=0.5

.control
op
let net_current = i(Vcontrol)
echo "net_current_a = $&net_current"
noise v(sense) Vcontrol dec 20 1e6 1e9
setplot previous
write @RUN@/noise_pump.raw onoise_spectrum
.endc
.end
