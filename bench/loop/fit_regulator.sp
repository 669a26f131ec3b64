strobe_ldo and strobe_bias from VCTRL into the ring's resistance, for the loop model's fit
.include @HEADER@
.include @ROOT@/ip/strobe_wires.inc
.include @ROOT@/ip/strobe_window.inc
.include @ROOT@/ip/strobe_devices.inc
.include @CELLS@
.param control={vmid} s0=1 s1=1 s2=1 s3=1 rring=150

* SUPPLY, CONTROL AND SEGMENTS
vsupply vdd 0 {vdd}
vcontrol vctrl_source 0 dc {control} ac 1
rcontrol vctrl_source vctrl 1k
vseg0 seg0_source 0 {s0*vdd}
vseg1 seg1_source 0 {s1*vdd}
vseg2 seg2_source 0 {s2*vdd}
vseg3 seg3_source 0 {s3*vdd}
rseg0 seg0_source seg0 1k
rseg1 seg1_source seg1 1k
rseg2 seg2_source seg2 1k
rseg3 seg3_source seg3 1k

* BIAS AND REGULATOR
* The pump's reference input is a diode of the bias line's own kind.
xbias vdd 0 ibias_amp ibias_pump vmid strobe_bias
npump ibias_pump ibias_pump 0 0 nmos_lvt l=42n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}
xldo vdd 0 vctrl vreg ibias_amp seg0 seg1 seg2 seg3 strobe_ldo
* The bias has a second, dead state, so it starts from guesses as in the pump bench.
.nodeset v(xbias.core)=0.3 v(xbias.pgate)=0.33 v(xbias.rgate)=0.32 v(xbias.sense)={vdd*5/7} v(ibias_amp)=0.36
.nodeset v(ibias_pump)=0.41 v(xbias.kick)=0.03 v(xbias.rdiode)={vdd/2} v(xbias.rtail)=0.18 v(xbias.vref)={vdd*5/7}
.nodeset v(vmid)={vdd*9/14} v(xbias.rdeg)=0.15

* LOAD
* The ring as its resistance near the lock, with the ring's own capacitance to vss.
rring vreg 0 {rring}
cring vreg 0 {0.5p*cscale}

* WIRES
Cw_vctrl vctrl 0 {cwire_block*cscale}
Cw_vreg vreg 0 {cwire_block*cscale}
Cw_ibias_amp ibias_amp 0 {cwire_block*cscale}
Cw_ibias_pump ibias_pump 0 {cwire_block*cscale}
Cw_vmid vmid 0 {cwire_block*cscale}
Cw_seg0 seg0 0 {cwire_block*cscale}
Cw_seg1 seg1 0 {cwire_block*cscale}
Cw_seg2 seg2 0 {cwire_block*cscale}
Cw_seg3 seg3 0 {cwire_block*cscale}

.control
@RUNS@
.endc
.end
