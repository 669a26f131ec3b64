detector path noise: the ref inverters and both flip-flop inputs, each at its own switching point
.include @HEADER@
.include @ROOT@/ip/strobe_wires.inc
.include @ROOT@/ip/strobe_window.inc
.include @ROOT@/ip/strobe_devices.inc
.include @CELLS@
.include @KIT@

* KLU gives wrong .noise results, so this deck keeps the default solver. With ref or div held, the
* detector's precharged nodes float and the operating point fails at ff, so every node gets 10 GOhm
* to ground, whose noise lies far under the stages'. With the held set state the DC sweeps at ff
* fail at 10 TOhm.
.options sparse rshunt=1e10

Vdd vdd 0 {vdd}
.csparam supply={vdd}
.csparam half={vdd/2}

* FIRST REF INVERTER
* Its input source holds it where ref_n crosses half the supply, and the second inverter loads it.
Vfirst first_in 0 dc 0 ac 1
Xfirst 0 vdd first_in first_n INVx2_ASAP7_75t_R
Xfirst_load 0 vdd first_n first_buf INVx2_ASAP7_75t_R
Cw_first_n first_n 0 {cwire_local*cscale}
Cw_first_buf first_buf 0 {cwire_block*cscale}

* SECOND REF INVERTER, LOADED BY THE DETECTOR
Vsecond second_n 0 dc {vdd} ac 1
Xsecond 0 vdd second_n second_buf INVx2_ASAP7_75t_R
Xsecond_pfd vdd 0 second_buf second_div second_up second_upb second_dn second_dnb strobe_pfd
Vsecond_div second_div 0 0
Vsecond_first xsecond_pfd.up_first 0 {vdd} $ precharged, as when ref rises
Cw_second_buf second_buf 0 {cwire_block*cscale}

* FLIP-FLOP INPUTS
* up_second and dn_second are dynamic nodes against a small always-on keeper, so they have no useful switching
* point at DC. Each is held at half the supply with its input high, as halfway through its
* discharge, and the current noise into the holding source is read through a unit CCVS. The
* precharged node above the stack floats at DC with its input high, so it is held at the supply,
* where the precharge left it.
Vup_ref up_ref 0 {vdd}
Vup_div up_div 0 0
Xup_pfd vdd 0 up_ref up_div up_up up_upb up_dn up_dnb strobe_pfd
Vup_hold xup_pfd.up_second 0 dc {vdd/2} ac 1
Hup_sense up_sense 0 Vup_hold 1
Vup_first xup_pfd.up_first 0 {vdd}
Vdn_ref dn_ref 0 0
Vdn_div dn_div 0 {vdd}
Xdn_pfd vdd 0 dn_ref dn_div dn_up dn_upb dn_dn dn_dnb strobe_pfd
Vdn_hold xdn_pfd.dn_second 0 dc {vdd/2} ac 1
Hdn_sense dn_sense 0 Vdn_hold 1
Vdn_first xdn_pfd.dn_first 0 {vdd}

* PFD OUTPUT LOADS
* The pump's switch gates and the wires between the blocks
Cw_second_up second_up 0 {cwire_block*cscale}
Cw_second_upb second_upb 0 {cwire_block*cscale}
Cw_second_dn second_dn 0 {cwire_block*cscale}
Cw_second_dnb second_dnb 0 {cwire_block*cscale}
Cw_up_up up_up 0 {cwire_block*cscale}
Cw_up_upb up_upb 0 {cwire_block*cscale}
Cw_up_dn up_dn 0 {cwire_block*cscale}
Cw_up_dnb up_dnb 0 {cwire_block*cscale}
Cw_dn_up dn_up 0 {cwire_block*cscale}
Cw_dn_upb dn_upb 0 {cwire_block*cscale}
Cw_dn_dn dn_dn 0 {cwire_block*cscale}
Cw_dn_dnb dn_dnb 0 {cwire_block*cscale}

* Each flop holds its set state through a latch device and a keeper gated by its output, so an
* idle flop has a set and a clear solution at DC. Every idle flop starts clear, and the loaded
* flop of the second inverter starts set, as its swept input leaves it, so no sweep flips a flop.
.nodeset v(xsecond_pfd.up_second)=0 v(xsecond_pfd.up_early)={vdd} v(xsecond_pfd.up_mid)=0 v(second_up)={vdd} v(second_upb)=0
.nodeset v(xsecond_pfd.dn_second)={vdd} v(xsecond_pfd.dn_early)=0 v(xsecond_pfd.dn_mid)={vdd} v(second_dn)=0 v(second_dnb)={vdd}
.nodeset v(xsecond_pfd.dn_first)={vdd} v(xsecond_pfd.reset)=0
.nodeset v(xup_pfd.dn_second)={vdd} v(xup_pfd.dn_early)=0 v(xup_pfd.dn_mid)={vdd} v(up_dn)=0 v(up_dnb)={vdd} v(xup_pfd.dn_first)={vdd}
.nodeset v(xdn_pfd.up_second)={vdd} v(xdn_pfd.up_early)=0 v(xdn_pfd.up_mid)={vdd} v(dn_up)=0 v(dn_upb)={vdd} v(xdn_pfd.up_first)={vdd}

.control
* A failed meas stops the bench through the run's error check, so no stale trip point is used.
let low = 0.3 * supply
let high = 0.7 * supply
dc Vfirst $&low $&high 1m
meas dc first_trip when v(first_n)=$&half
alter Vfirst dc = $&first_trip
dc Vsecond $&low $&high 1m
meas dc second_trip when v(second_buf)=$&half
alter Vsecond dc = $&second_trip
op
let first_bias = v(first_n)
let second_bias = v(second_buf)
let up_current = abs(i(Vup_hold))
let dn_current = abs(i(Vdn_hold))
echo "first_bias_v = $&first_bias"
echo "second_bias_v = $&second_bias"
echo "up_current_a = $&up_current"
echo "dn_current_a = $&dn_current"
noise v(first_n) Vfirst dec 10 1e5 1e14
setplot previous
write @RUN@/noise_detector_first.raw onoise_spectrum
noise v(second_buf) Vsecond dec 10 1e5 1e14
setplot previous
write @RUN@/noise_detector_second.raw onoise_spectrum
noise v(up_sense) Vup_hold dec 10 1e5 1e10
setplot previous
write @RUN@/noise_detector_up.raw onoise_spectrum
noise v(dn_sense) Vdn_hold dec 10 1e5 1e10
setplot previous
write @RUN@/noise_detector_dn.raw onoise_spectrum
.endc
.end
