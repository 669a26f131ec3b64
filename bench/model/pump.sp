charge pump held in one steering state, its current into a fixed VCTRL
.include @HEADER@
.include @ROOT@/ip/strobe_wires.inc
.include @ROOT@/ip/strobe_window.inc
.include @ROOT@/ip/strobe_devices.inc
.include @CELLS@

.param control={vmid} i0=0 i1=0 i2=0 i3=1 upward=1

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Xbias vdd 0 ibias_amp ibias_pump vmid strobe_bias

* STEERING, CODE AND ENABLE
* With upward=1 the up side steers into VCTRL and the down side into dump, and the other way round
* with upward=0. Every pin is driven through 1 kOhm, as from a logic output.
Vup up_source 0 {upward*vdd}
Vupb upb_source 0 {(1-upward)*vdd}
Vdn dn_source 0 {(1-upward)*vdd}
Vdnb dnb_source 0 {upward*vdd}
Vicp0 icp0_source 0 {i0*vdd}
Vicp1 icp1_source 0 {i1*vdd}
Vicp2 icp2_source 0 {i2*vdd}
Vicp3 icp3_source 0 {i3*vdd}
Ven en_source 0 {vdd}
Rup up_source up 1k
Rupb upb_source upb 1k
Rdn dn_source dn 1k
Rdnb dnb_source dnb 1k
Ricp0 icp0_source icp0 1k
Ricp1 icp1_source icp1 1k
Ricp2 icp2_source icp2 1k
Ricp3 icp3_source icp3 1k
Ren en_source en 1k

* PUMP
Xpump vdd 0 up upb dn dnb icp0 icp1 icp2 icp3 en ibias_pump vctrl strobe_pump
Vcontrol vctrl 0 {control}

* WIRES
Cw_up up 0 {cwire_block*cscale}
Cw_upb upb 0 {cwire_block*cscale}
Cw_dn dn 0 {cwire_block*cscale}
Cw_dnb dnb 0 {cwire_block*cscale}
Cw_icp0 icp0 0 {cwire_block*cscale}
Cw_icp1 icp1 0 {cwire_block*cscale}
Cw_icp2 icp2 0 {cwire_block*cscale}
Cw_icp3 icp3 0 {cwire_block*cscale}
Cw_en en 0 {cwire_block*cscale}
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

.options method=trap
.control
@RUNS@
.endc
.end
