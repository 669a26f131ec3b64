gate and output buffer edges at one channel's ck_out frequency, for the slew at every stage
.include @HEADER@
.include @ROOT@/ip/strobe_wires.inc
.include @ROOT@/ip/strobe_window.inc
.include @ROOT@/ip/strobe_devices.inc
.include @CELLS@
.include @KIT@

.param fout=@FOUT@ edge=10p

* SUPPLIES AND CONTROLS
* The kit flip-flops have no DC solution at some corners, so the run starts from vdd = 0.
Vdd vdd 0 pwl(0 0 0.3n {vdd})
Ven en 0 pwl(0 0 0.3n {vdd})
Vrst rst_n 0 pwl(0 0 0.3n {vdd})

* RING CLOCK
Vsource source 0 pulse(0 {vdd} 0.4n {edge} {edge} {0.5/fout-edge} {1/fout})
Xdrive 0 vdd source ck INVx2_ASAP7_75t_R

* GATE AND LOAD
Xgate vdd 0 ck en rst_n ck_out strobe_gate
Cload ck_out 0 {50f*cscale} $ clock tree input
Cw_ck ck 0 {cwire_block*cscale}
Cw_en en 0 {cwire_block*cscale}
Cw_rst_n rst_n 0 {cwire_block*cscale}
Cw_ck_out ck_out 0 {cwire_block*cscale}

.options method=trap
.control
tran 1p @STOP@
write @RUN@/@NAME@.raw v(ck) v(xgate.gated_n) v(xgate.drive1) v(xgate.drive2) v(ck_out)
.endc
.end
