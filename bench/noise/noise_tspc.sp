TSPC noise on the div edge: the clock stage into q2 and the output inverter
.include @HEADER@
.include @ROOT@/ip/strobe_wires.inc
.include @ROOT@/ip/strobe_window.inc
.include @ROOT@/ip/strobe_devices.inc
.include @CELLS@

* KLU gives wrong .noise results, so this deck keeps the default solver. With ck held, the
* TSPC's dynamic nodes float and the operating point fails at ff, so every node gets 10 GOhm to
* ground, whose current noise lies six decades under the stack's. 1 TOhm fails at ff as well.
.options sparse rshunt=1e10

Vdd vdd 0 {vdd}
.csparam supply={vdd}
.csparam half={vdd/2}
Vmod0 mod0 0 {vdd}
Vmod1 mod1 0 {vdd}

* CLOCK STAGE
* q2 falls as ck rises with eval2 still precharged, a dynamic discharge with no switching point at
* DC. q2 is held at half the supply with ck and eval2 high, and the current noise into the holding
* source is read through a unit CCVS.
Vclock_ck clock_ck 0 {vdd}
Xclock vdd 0 clock_ck mod0 mod1 clock_div strobe_tspc
Vclock_hold xclock.q2 0 dc {vdd/2} ac 1
Vclock_eval xclock.eval2 0 {vdd}
Hclock_sense clock_sense 0 Vclock_hold 1
Cclock_load clock_div 0 {2f*cscale} $ detector clock input
Cw_clock_div clock_div 0 {cwire_block*cscale}

* OUTPUT INVERTER
* With ck low no clocked device drives q2, so its source alone sets the switching point of div.
Vout_ck out_ck 0 0
Xout vdd 0 out_ck mod0 mod1 out_div strobe_tspc
Vout_hold xout.q2 0 dc {vdd/2} ac 1
Cout_load out_div 0 {2f*cscale} $ detector clock input
Cw_out_div out_div 0 {cwire_block*cscale}

.control
* A failed meas stops the bench through the run's error check, so no stale trip point is used.
let low = 0.3 * supply
let high = 0.7 * supply
dc Vout_hold $&low $&high 1m
meas dc out_trip when v(out_div)=$&half
alter Vout_hold dc = $&out_trip
op
let out_bias = v(out_div)
let clock_current = abs(i(Vclock_hold))
echo "out_bias_v = $&out_bias"
echo "clock_current_a = $&clock_current"
noise v(out_div) Vout_hold dec 10 1e5 1e14
setplot previous
write @RUN@/noise_tspc_out.raw onoise_spectrum
noise v(clock_sense) Vclock_hold dec 10 1e5 1e10
setplot previous
write @RUN@/noise_tspc_clock.raw onoise_spectrum
.endc
.end
