strobe_ldo and strobe_bias from a fast supply step through the soft start
.include @HEADER@
.include @ROOT@/ip/strobe_wires.inc
.include @ROOT@/ip/strobe_window.inc
.include @ROOT@/ip/strobe_devices.inc
.include @CELLS@
.include @KIT@

* SUPPLY AND CONTROL
* Power-good comes with the supply, the worst case for the bias line, and the hold switches keep
* VCTRL at VMID.
vsupply vdd 0 pwl(0 0 1n {vdd})
vctrl vctrl 0 pwl(0 0 1n {vmid})
Cw_vctrl vctrl 0 {cwire_block*cscale}

* BIAS
Xbias vdd 0 ibias ibias_pump vmid strobe_bias
Npump ibias_pump ibias_pump 0 0 nmos_lvt l=42n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}
Cw_ibias ibias 0 {cwire_block*cscale}
Cw_ibias_pump ibias_pump 0 {cwire_block*cscale}
Cw_vmid vmid 0 {cwire_block*cscale}

* LINE CURRENT
vhalf half 0 pwl(0 0 1n {vdd/2})
Nreference half ibias line_meter 0 nmos_lvt l=42n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
vline line_meter 0 0

* SEGMENT ENABLES
* The sequencer's timing at 400 MHz from reset release at 1 ns: the first segment at the first
* clock, then one every 16 cycles, through kit inverters
vstep0 step0 0 pwl(0 0 1n {vdd} 3.5n {vdd} 3.52n 0)
vstep1 step1 0 pwl(0 0 1n {vdd} 43.5n {vdd} 43.52n 0)
vstep2 step2 0 pwl(0 0 1n {vdd} 83.5n {vdd} 83.52n 0)
vstep3 step3 0 pwl(0 0 1n {vdd} 123.5n {vdd} 123.52n 0)
Xdrive0 0 vdd step0 seg0 INVx2_ASAP7_75t_R
Xdrive1 0 vdd step1 seg1 INVx2_ASAP7_75t_R
Xdrive2 0 vdd step2 seg2 INVx2_ASAP7_75t_R
Xdrive3 0 vdd step3 seg3 INVx2_ASAP7_75t_R
Cw_seg0 seg0 0 {cwire_block*cscale}
Cw_seg1 seg1 0 {cwire_block*cscale}
Cw_seg2 seg2 0 {cwire_block*cscale}
Cw_seg3 seg3 0 {cwire_block*cscale}

* BLOCK
Xldo vdd 0 vctrl vreg ibias seg0 seg1 seg2 seg3 strobe_ldo
Cw_vreg vreg 0 {cwire_block*cscale}

* LOAD
* The ring's current at VMID
Rload vreg 0 {vmid/@LOAD@}
Cload vreg 0 0.5p

.options method=trap
.control
tran 5p 330n 0 20p
let tail_error = v(xldo.xamp.tail_bias) - v(ibias)
write @RUN@/powerup.raw v(vreg) v(ibias) v(seg3) tail_error i(vline)
.endc
.end
