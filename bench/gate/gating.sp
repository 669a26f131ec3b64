Output gate from power-up through enable, reset and channel change at 16 phases, one part of the sequence
.include @HEADER@
.include @ROOT@/ip/strobe_wires.inc
.include @ROOT@/ip/strobe_window.inc
.include @ROOT@/ip/strobe_devices.inc
.include @CELLS@
.include @KIT@
.include @PART@/stim.sp

* SUPPLIES
* The kit flip-flops have no DC solution at some corners, so every run starts from vdd = 0.
Vdd vdd 0 pwl(0 0 0.3n {vdd})
Vstart vstart 0 pwl(0 0 0.2n 0 3n {vdd})

* RING CLOCK
* A kit inverter on a rising supply, restored by a second one at vdd, stands in for the ring while
* VREG ramps: the first cycles are long, small and far from 50% duty.
Xstart 0 vstart src weak INVx2_ASAP7_75t_R
Xrestore 0 vdd weak ck INVx2_ASAP7_75t_R

* SEQUENCER SIGNALS
Xen 0 vdd en_src en INVx2_ASAP7_75t_R
Xrst 0 vdd rst_src rst_n INVx2_ASAP7_75t_R

* GATE
Xgate vdd 0 ck en rst_n ck_out strobe_gate

* LOAD
Cload ck_out 0 {50f*cscale} $ clock tree input

* WIRES
Cw_weak weak 0 {cwire_block*cscale}
Cw_ck ck 0 {cwire_block*cscale}
Cw_en en 0 {cwire_block*cscale}
Cw_rst_n rst_n 0 {cwire_block*cscale}
Cw_ck_out ck_out 0 {cwire_block*cscale}

.options method=trap
.control
tran 1p @STOP@
write @PART@/gating.raw v(vdd) v(ck) v(ck_out)
.endc
.end
