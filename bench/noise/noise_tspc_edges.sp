TSPC edges at one channel's input frequency, for the slew of div and the clock stage's discharge
.include @HEADER@
.include @ROOT@/ip/strobe_wires.inc
.include @ROOT@/ip/strobe_window.inc
.include @ROOT@/ip/strobe_devices.inc
.include @CELLS@
.include @KIT@

.param fin=@FIN@ m0=@M0@ m1=@M1@ edge=15p

* SUPPLIES AND MODULUS
* ngspice finds no DC solution at some corners, so the run starts from vdd = 0.
Vdd vdd 0 pwl(0 0 0.3n {vdd})
Vmod0 mod0 0 pwl(0 0 0.3n {m0*vdd})
Vmod1 mod1 0 pwl(0 0 0.3n {m1*vdd})

* INPUT CLOCK
Vsource source 0 pulse(0 {vdd} 0.4n {edge} {edge} {0.5/fin-edge} {1/fin})
Xdrive 0 vdd source ck INVx2_ASAP7_75t_R

* DIVIDER AND LOAD
Xtspc vdd 0 ck mod0 mod1 div strobe_tspc
Cload div 0 {2f*cscale} $ detector clock input
Cw_ck ck 0 {cwire_block*cscale}
Cw_mod0 mod0 0 {cwire_block*cscale}
Cw_mod1 mod1 0 {cwire_block*cscale}
Cw_div div 0 {cwire_block*cscale}

.options method=trap
.control
tran 1p @STOP@
write @RUN@/@NAME@.raw v(ck) v(xtspc.q2) v(div)
.endc
.end
