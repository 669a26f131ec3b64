detector and pump as the loop wires them, ref through its buffer and div from the TSPC
.include @HEADER@
.include @ROOT@/ip/strobe_wires.inc
.include @ROOT@/ip/strobe_window.inc
.include @ROOT@/ip/strobe_devices.inc
.include @CELLS@
.include @KIT@

* A first edge later than the run holds that input still.
.param i0=0 i1=0 i2=0 i3=1 m0=1 m1=1 edge=20p
.param ref_first=200p ref_period=2.5n clock_first=200p clock_period=312.5p

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Xbias vdd 0 ibias_amp ibias_pump vmid strobe_bias

* CODE, MODULUS AND ENABLE
* Every pin is driven through 1 kOhm, as from a logic output.
Vicp0 icp0_source 0 {i0*vdd}
Vicp1 icp1_source 0 {i1*vdd}
Vicp2 icp2_source 0 {i2*vdd}
Vicp3 icp3_source 0 {i3*vdd}
Vmod0 mod0_source 0 {m0*vdd}
Vmod1 mod1_source 0 {m1*vdd}
Ven en_source 0 {vdd}
Ricp0 icp0_source icp0 1k
Ricp1 icp1_source icp1 1k
Ricp2 icp2_source icp2 1k
Ricp3 icp3_source icp3 1k
Rmod0 mod0_source mod0 1k
Rmod1 mod1_source mod1 1k
Ren en_source en 1k

* REFERENCE
* A kit inverter drives the ref pin, and the loop's two-inverter buffer follows.
Vref ref_source 0 pulse({vdd} 0 {ref_first} {edge} {edge} {ref_period/2-edge} {ref_period})
Xref_driver 0 vdd ref_source ref INVx2_ASAP7_75t_R
Xref_first 0 vdd ref ref_n INVx2_ASAP7_75t_R
Xref_second 0 vdd ref_n ref_buf INVx2_ASAP7_75t_R

* DIVIDER
* The TSPC's clock comes through two kit inverters, so div has the TSPC's own duty.
Vclock clock_source 0 pulse(0 {vdd} {clock_first} {edge} {edge} {clock_period/2-edge} {clock_period})
Xclock_first 0 vdd clock_source clock_n INVx2_ASAP7_75t_R
Xclock_second 0 vdd clock_n clock INVx2_ASAP7_75t_R
Xtspc vdd 0 clock mod0 mod1 div strobe_tspc

* DETECTOR AND PUMP
Xpfd vdd 0 ref_buf div up upb dn dnb strobe_pfd
Xpump vdd 0 up upb dn dnb icp0 icp1 icp2 icp3 en ibias_pump pump_out strobe_pump
Vsense pump_out vctrl 0
Vcontrol vctrl 0 {vmid}

* WIRES
Cw_ref ref 0 {cwire_block*cscale}
Cw_ref_n ref_n 0 {cwire_local*cscale}
Cw_ref_buf ref_buf 0 {cwire_block*cscale}
Cw_clock clock 0 {cwire_block*cscale}
Cw_clock_n clock_n 0 {cwire_local*cscale}
Cw_div div 0 {cwire_block*cscale}
Cw_up up 0 {cwire_block*cscale}
Cw_upb upb 0 {cwire_block*cscale}
Cw_dn dn 0 {cwire_block*cscale}
Cw_dnb dnb 0 {cwire_block*cscale}
Cw_icp0 icp0 0 {cwire_block*cscale}
Cw_icp1 icp1 0 {cwire_block*cscale}
Cw_icp2 icp2 0 {cwire_block*cscale}
Cw_icp3 icp3 0 {cwire_block*cscale}
Cw_mod0 mod0 0 {cwire_block*cscale}
Cw_mod1 mod1 0 {cwire_block*cscale}
Cw_en en 0 {cwire_block*cscale}
Cw_pump_out pump_out 0 {cwire_block*cscale}
Cw_vctrl vctrl 0 {cwire_block*cscale}
Cw_vmid vmid 0 {cwire_block*cscale}
Cw_ibias_amp ibias_amp 0 {cwire_block*cscale}
Cw_ibias_pump ibias_pump 0 {cwire_block*cscale}

* START
* The detector's idle state and the bias's live state are given as guesses, since the bias has a
* second, dead state.
.nodeset v(ref_buf)=0 v(up)=0 v(dn)=0 v(upb)={vdd} v(dnb)={vdd}
.nodeset v(xpfd.up_first)={vdd} v(xpfd.dn_first)={vdd} v(xpfd.up_second)={vdd} v(xpfd.dn_second)={vdd}
.nodeset v(xpfd.reset)=0 v(xpfd.up_early)=0 v(xpfd.dn_early)=0
.nodeset v(xbias.core)=0.3 v(xbias.pgate)=0.33 v(xbias.rgate)=0.32 v(xbias.sense)={vdd*5/7} v(ibias_amp)=0.36
.nodeset v(ibias_pump)=0.41 v(xbias.kick)=0.03 v(xbias.rdiode)={vdd/2} v(xbias.rtail)=0.18 v(xbias.vref)={vdd*5/7}
.nodeset v(vmid)={vdd*9/14} v(xbias.rdeg)=0.15
.nodeset v(xpump.dump)={vmid} v(xpump.buffer_out)={vdd-0.25} v(xpump.buffer_mirror)={vdd-0.25}
.nodeset v(xpump.vbp)={vdd-0.45} v(xpump.vbn)=0.5

* The pump's charge is the figure, so the step control must not pass over the edges. Without the
* tighter charge tolerance most runs at ff stop on a time step too small at a bias node, and
* without the 10 GOhm shunt on every node the start fails there.
.options method=trap rshunt=1e10 chgtol=1e-16
.control
@RUNS@
.endc
.end
