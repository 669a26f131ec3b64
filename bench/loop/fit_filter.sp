strobe_filter and strobe_bias: leakage from VCTRL with hold low, and the precharge to VMID
.include @HEADER@
.include @ROOT@/ip/strobe_wires.inc
.include @ROOT@/ip/strobe_window.inc
.include @ROOT@/ip/strobe_devices.inc
.include @CELLS@
.param control={vmid} forcing=1 held=0 hold_at=1n

* SUPPLY AND HOLD
vsupply vdd 0 {vdd}
vhold hold_source 0 pwl(0 0 {hold_at} 0 {hold_at+20p} {held*vdd})
rhold hold_source hold 1k

* VCTRL
* With forcing at 1 Ohm VCTRL is held and the source carries the leakage. At 1e15 it is let go,
* and a transient starts with the filter empty.
vforce force 0 {control}
rforce force vctrl {forcing}
.ic v(vctrl)=0 v(xfilter.inner)=0

* BLOCKS
xbias vdd 0 ibias_amp ibias_pump vmid strobe_bias
npump ibias_pump ibias_pump 0 0 nmos_lvt l=42n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}
xfilter vdd 0 vctrl vmid hold ibias_amp strobe_filter
* The bias has a second, dead state, so it starts from guesses as in the pump bench.
.nodeset v(xbias.core)=0.3 v(xbias.pgate)=0.33 v(xbias.rgate)=0.32 v(xbias.sense)={vdd*5/7} v(ibias_amp)=0.36
.nodeset v(ibias_pump)=0.41 v(xbias.kick)=0.03 v(xbias.rdiode)={vdd/2} v(xbias.rtail)=0.18 v(xbias.vref)={vdd*5/7}
.nodeset v(vmid)={vdd*9/14} v(xbias.rdeg)=0.15

* WIRES
Cw_vctrl vctrl 0 {cwire_block*cscale}
Cw_hold hold 0 {cwire_block*cscale}
Cw_vmid vmid 0 {cwire_block*cscale}
Cw_ibias_amp ibias_amp 0 {cwire_block*cscale}
Cw_ibias_pump ibias_pump 0 {cwire_block*cscale}

.control
@RUNS@
.endc
.end
