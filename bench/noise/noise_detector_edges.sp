ref and div edges through the ref inverters into the detector and pump, for slews and discharge times
.include @HEADER@
.include @ROOT@/ip/strobe_wires.inc
.include @ROOT@/ip/strobe_window.inc
.include @ROOT@/ip/strobe_devices.inc
.include @CELLS@
.include @KIT@

.param control=@VCTRL@ first=0.5n period=2.5n edge=15p

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Xbias vdd 0 ibias_amp ibias_pump vmid strobe_bias

* CODE 8 AND ENABLE
Vicp3 icp3 0 {vdd}
Vicp_low icp_low 0 0
Ven en 0 {vdd}

* EDGES
* The drivers invert, so ref and div at the pins rise together at first and every period after.
Vref ref_source 0 pulse({vdd} 0 {first} {edge} {edge} {period/2-edge} {period})
Vdiv div_source 0 pulse({vdd} 0 {first} {edge} {edge} {period/2-edge} {period})
Xref_driver 0 vdd ref_source ref INVx2_ASAP7_75t_R
Xdiv_driver 0 vdd div_source div INVx2_ASAP7_75t_R

* REF INVERTERS, DETECTOR AND PUMP
* VCTRL is held at the 6.4 GHz lock point, so the pump loads the detector as in lock.
Xref_first 0 vdd ref ref_n INVx2_ASAP7_75t_R
Xref_second 0 vdd ref_n ref_buf INVx2_ASAP7_75t_R
Xpfd vdd 0 ref_buf div up upb dn dnb strobe_pfd
Xpump vdd 0 up upb dn dnb icp_low icp_low icp_low icp3 en ibias_pump vctrl strobe_pump
Vcontrol vctrl 0 {control}

* WIRES
Cw_ref ref 0 {cwire_block*cscale}
Cw_ref_n ref_n 0 {cwire_local*cscale}
Cw_ref_buf ref_buf 0 {cwire_block*cscale}
Cw_div div 0 {cwire_block*cscale}
Cw_up up 0 {cwire_block*cscale}
Cw_upb upb 0 {cwire_block*cscale}
Cw_dn dn 0 {cwire_block*cscale}
Cw_dnb dnb 0 {cwire_block*cscale}
Cw_vctrl vctrl 0 {cwire_block*cscale}
Cw_vmid vmid 0 {cwire_block*cscale}
Cw_ibias_amp ibias_amp 0 {cwire_block*cscale}
Cw_ibias_pump ibias_pump 0 {cwire_block*cscale}

* START
* The detector has no defined state while ref or div is high, so both start low, and its idle
* nodes get their state as a guess. The bias has a second, dead state, so its operating point is
* started from the live one.
.nodeset v(ref)=0 v(ref_buf)=0 v(ref_n)={vdd} v(div)=0 v(up)=0 v(dn)=0 v(upb)={vdd} v(dnb)={vdd}
.nodeset v(xpfd.up_first)={vdd} v(xpfd.dn_first)={vdd} v(xpfd.up_second)={vdd} v(xpfd.dn_second)={vdd}
.nodeset v(xpfd.reset)=0 v(xpfd.up_early)=0 v(xpfd.dn_early)=0
.nodeset v(xbias.core)=0.3 v(xbias.pgate)=0.33 v(xbias.rgate)=0.32 v(xbias.sense)={vdd*5/7} v(ibias_amp)=0.36
.nodeset v(ibias_pump)=0.41 v(xbias.kick)=0.03 v(xbias.rdiode)={vdd/2} v(xbias.rtail)=0.18 v(xbias.vref)={vdd*5/7}
.nodeset v(vmid)={vdd*9/14} v(xbias.rdeg)=0.15
.nodeset v(xpump.dump)={control} v(xpump.buffer_out)={vdd-0.25} v(xpump.buffer_mirror)={vdd-0.25}
.nodeset v(xpump.vbp)={vdd-0.45} v(xpump.vbn)=0.5

* With the detector's held set state the start fails at ff without a 10 GOhm shunt on every node.
.options method=trap rshunt=1e10
.control
tran 1p 3.2n
write @RUN@/noise_detector_edges.raw v(ref_n) v(ref_buf) v(div) v(xpfd.up_second) v(xpfd.dn_second)
.endc
.end
