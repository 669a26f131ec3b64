detector and pump on the loop filter, ref and div a fixed offset apart
.include @HEADER@
.include @ROOT@/ip/strobe_wires.inc
.include @ROOT@/ip/strobe_window.inc
.include @ROOT@/ip/strobe_devices.inc
.include @CELLS@
.include @KIT@

.param control={vmid} i0=0 i1=0 i2=0 i3=1 offset=0 first=200p period=2.5n edge=15p

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Xbias vdd 0 ibias_amp ibias_pump vmid strobe_bias

* CODE AND ENABLE
Vicp0 icp0_source 0 {i0*vdd}
Vicp1 icp1_source 0 {i1*vdd}
Vicp2 icp2_source 0 {i2*vdd}
Vicp3 icp3_source 0 {i3*vdd}
Ven en_source 0 {vdd}
Vhold hold_source 0 0
Ricp0 icp0_source icp0 1k
Ricp1 icp1_source icp1 1k
Ricp2 icp2_source icp2 1k
Ricp3 icp3_source icp3 1k
Ren en_source en 1k
Rhold hold_source hold 1k

* EDGES
* div follows ref by the offset, so a positive offset means div lags.
Vref ref_source 0 pulse({vdd} 0 {first} {edge} {edge} {period/2-edge} {period})
Vdiv div_source 0 pulse({vdd} 0 {first+offset} {edge} {edge} {period/2-edge} {period})
Xref_driver 0 vdd ref_source ref INVx2_ASAP7_75t_R
Xdiv_driver 0 vdd div_source div INVx2_ASAP7_75t_R

* DETECTOR, PUMP AND FILTER
Xpfd vdd 0 ref div up upb dn dnb strobe_pfd
Xpump vdd 0 up upb dn dnb icp0 icp1 icp2 icp3 en ibias_pump pump_out strobe_pump
Vsense pump_out vctrl 0
Xfilter vdd 0 vctrl vmid hold ibias_amp strobe_filter

* WIRES
Cw_ref ref 0 {cwire_block*cscale}
Cw_div div 0 {cwire_block*cscale}
Cw_up up 0 {cwire_block*cscale}
Cw_upb upb 0 {cwire_block*cscale}
Cw_dn dn 0 {cwire_block*cscale}
Cw_dnb dnb 0 {cwire_block*cscale}
Cw_icp0 icp0 0 {cwire_block*cscale}
Cw_icp1 icp1 0 {cwire_block*cscale}
Cw_icp2 icp2 0 {cwire_block*cscale}
Cw_icp3 icp3 0 {cwire_block*cscale}
Cw_en en 0 {cwire_block*cscale}
Cw_hold hold 0 {cwire_block*cscale}
Cw_pump_out pump_out 0 {cwire_block*cscale}
Cw_vctrl vctrl 0 {cwire_block*cscale}
Cw_vmid vmid 0 {cwire_block*cscale}
Cw_ibias_amp ibias_amp 0 {cwire_block*cscale}
Cw_ibias_pump ibias_pump 0 {cwire_block*cscale}

* START
* The detector has no defined state while ref or div is high, so both start low, and its idle
* nodes get their state as a guess. The bias has a second, dead state, so its operating point is
* started from the live one.
.ic v(vctrl)={control} v(xfilter.inner)={control}
.nodeset v(ref)=0 v(div)=0 v(up)=0 v(dn)=0 v(upb)={vdd} v(dnb)={vdd}
.nodeset v(xpfd.up_first)={vdd} v(xpfd.dn_first)={vdd} v(xpfd.up_second)={vdd} v(xpfd.dn_second)={vdd}
.nodeset v(xpfd.reset)=0 v(xpfd.up_early)=0 v(xpfd.dn_early)=0
.nodeset v(xbias.core)=0.3 v(xbias.pgate)=0.33 v(xbias.rgate)=0.32 v(xbias.sense)={vdd*5/7} v(ibias_amp)=0.36
.nodeset v(ibias_pump)=0.41 v(xbias.kick)=0.03 v(xbias.rdiode)={vdd/2} v(xbias.rtail)=0.18 v(xbias.vref)={vdd*5/7}
.nodeset v(vmid)={vdd*9/14} v(xbias.rdeg)=0.15
.nodeset v(xpump.dump)={control} v(xpump.buffer_out)={vdd-0.25} v(xpump.buffer_mirror)={vdd-0.25}
.nodeset v(xpump.vbp)={vdd-0.45} v(xpump.vbn)=0.5

* A cycle's edges carry a few hundred aC, which the default charge tolerance lets the step
* control pass over, so the tolerance is tightened.
.options method=trap trtol=1 chgtol=1e-16
.control
@RUNS@
.endc
.end
