loop filter with its bias, held and free
.include @HEADER@
.include @ROOT@/ip/strobe_wires.inc
.include @ROOT@/ip/strobe_window.inc
.include @ROOT@/ip/strobe_devices.inc
.include @CELLS@
.include @KIT@

.param level={vmid} forcing=1e15 start=0 hold_at=1n held=1 edge=20p

* SUPPLY
Vdd vdd 0 {vdd}

* BIAS
* The pump's reference input is a diode of the bias line's own kind.
Xbias vdd 0 ibias_amp ibias_pump vmid strobe_bias
Npump ibias_pump ibias_pump 0 0 nmos_lvt l=42n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}

* HOLD
* With held=1 hold rises at hold_at, as the sequencer closes it after reset.
Vhold hold_source 0 pulse({vdd} {(1-held)*vdd} {hold_at} {edge} {edge} 1 2)
Xhold 0 vdd hold_source hold INVx2_ASAP7_75t_R

* FILTER
* VCTRL is forced through a small resistor for the leakage, and left free otherwise.
Xfilter vdd 0 vctrl vmid hold ibias_amp strobe_filter
Rforce vctrl forced {forcing}
Vforce forced 0 {level}

* WIRES
Cw_vctrl vctrl 0 {cwire_block*cscale}
Cw_vmid vmid 0 {cwire_block*cscale}
Cw_hold hold 0 {cwire_block*cscale}
Cw_hold_source hold_source 0 {cwire_local*cscale}
Cw_ibias_amp ibias_amp 0 {cwire_block*cscale}
Cw_ibias_pump ibias_pump 0 {cwire_block*cscale}

.ic v(vctrl)={start} v(xfilter.inner)={start}

* The bias has a second, dead state, so its operating point is started from the live one.
.nodeset v(xbias.core)=0.3 v(xbias.pgate)=0.33 v(xbias.rgate)=0.32 v(xbias.sense)={vdd*5/7} v(ibias_amp)=0.36
.nodeset v(ibias_pump)=0.41 v(xbias.kick)=0.03 v(xbias.rdiode)={vdd/2} v(xbias.rtail)=0.18 v(xbias.vref)={vdd*5/7}
.nodeset v(vmid)={vdd*9/14} v(xbias.rdeg)=0.15

.options method=trap
.control
@RUNS@
.endc
.end
