TSPC divider on a swept input clock
.include @HEADER@
.include @ROOT@/ip/strobe_wires.inc
.include @ROOT@/ip/strobe_window.inc
.include @ROOT@/ip/strobe_devices.inc
.include @CELLS@
.include @KIT@
.include @RUN@/@NAME@.stim

.param m0=@M0@ m1=@M1@

* SUPPLIES AND MODULUS
* ngspice finds no DC solution at some corners, so every run starts from vdd = 0. The clock driver
* has its own supply, so i(Vdd) is the divider's current alone.
Vdd vdd 0 pwl(0 0 0.3n {vdd})
Vclk vclk 0 pwl(0 0 0.3n {vdd})
Vmod0 mod0 0 pwl(0 0 0.3n {m0*vdd})
Vmod1 mod1 0 pwl(0 0 0.3n {m1*vdd})

* INPUT CLOCK
Xdrive 0 vclk src ck INVx2_ASAP7_75t_R

* DIVIDER
Xtspc vdd 0 ck mod0 mod1 div strobe_tspc

* LOAD
Cload div 0 {2f*cscale} $ detector clock input

* WIRES
Cw_ck ck 0 {cwire_block*cscale}
Cw_mod0 mod0 0 {cwire_block*cscale}
Cw_mod1 mod1 0 {cwire_block*cscale}
Cw_div div 0 {cwire_block*cscale}

.options method=trap
.control
tran 1p @STOP@
write @RUN@/@NAME@.raw v(vdd) v(ck) v(div) i(Vdd)
.endc
.end
