gate and output buffer noise on the ck_out edge, each stage at its own switching point
.include @HEADER@
.include @ROOT@/ip/strobe_wires.inc
.include @ROOT@/ip/strobe_window.inc
.include @ROOT@/ip/strobe_devices.inc
.include @CELLS@
.include @KIT@

* KLU gives wrong .noise results, so this deck keeps the default solver. With ck held, the kit
* flip-flops of the synchroniser have floating nodes and the operating point fails at ff, so every
* node gets 10 GOhm to ground, whose noise lies far under the stages'.
.options sparse rshunt=1e10

Vdd vdd 0 {vdd}
.csparam supply={vdd}
.csparam half={vdd/2}
Ven en 0 {vdd}
Vrst rst_n 0 {vdd}

* STAGES
* Two copies of the gate. A source holds the input of every other stage where that stage's output
* crosses half the supply, and the free outputs are read: gated_n and drive2 in the first copy,
* drive1 and ck_out in the second. The gating latch's output is held high, as when the gate is
* open. The clock AND is switched from its gate input with ck high, because ck at half the supply
* also leaves the synchroniser's flip-flops at their switching point, where every DC point takes
* seconds. Its two inputs have devices of the same size, the gate input's nmos at the foot of the
* stack rather than at the output.
Vodd_gate xodd.gate 0 dc 0 ac 1
Vodd_ck odd_ck 0 {vdd}
Vodd_drive1 xodd.drive1 0 dc 0 ac 1
Xodd vdd 0 odd_ck en rst_n odd_out strobe_gate
Codd_load odd_out 0 {50f*cscale} $ clock tree input
Cw_odd_out odd_out 0 {cwire_block*cscale}
Cw_odd_ck odd_ck 0 {cwire_block*cscale}

Vgate_even xeven.gate 0 {vdd}
Veven_ck even_ck 0 0
Veven_gated xeven.gated_n 0 dc 0 ac 1
Veven_drive2 xeven.drive2 0 dc 0 ac 1
Xeven vdd 0 even_ck en rst_n even_out strobe_gate
Ceven_load even_out 0 {50f*cscale} $ clock tree input
Cw_even_out even_out 0 {cwire_block*cscale}
Cw_even_ck even_ck 0 {cwire_block*cscale}

.control
* The trip is searched in 5 mV steps over the middle of the supply and placed by linear
* interpolation. A failed meas stops the bench through
* the run's error check, so no stale trip point is used.
let low = 0.3 * supply
let high = 0.7 * supply
dc Vodd_gate $&low $&high 5m
meas dc nand_trip when v(xodd.gated_n)=$&half
alter Vodd_gate dc = $&nand_trip
dc Veven_gated $&low $&high 5m
meas dc first_trip when v(xeven.drive1)=$&half
alter Veven_gated dc = $&first_trip
dc Vodd_drive1 $&low $&high 5m
meas dc second_trip when v(xodd.drive2)=$&half
alter Vodd_drive1 dc = $&second_trip
dc Veven_drive2 $&low $&high 5m
meas dc last_trip when v(even_out)=$&half
alter Veven_drive2 dc = $&last_trip
op
let nand_bias = v(xodd.gated_n)
echo "nand_bias_v = $&nand_bias"
let first_bias = v(xeven.drive1)
echo "first_bias_v = $&first_bias"
let second_bias = v(xodd.drive2)
echo "second_bias_v = $&second_bias"
let last_bias = v(even_out)
echo "last_bias_v = $&last_bias"
noise v(xodd.gated_n) Vodd_gate dec 10 1e5 1e14
setplot previous
write @RUN@/noise_buffer_nand.raw onoise_spectrum
noise v(xeven.drive1) Veven_gated dec 10 1e5 1e14
setplot previous
write @RUN@/noise_buffer_first.raw onoise_spectrum
noise v(xodd.drive2) Vodd_drive1 dec 10 1e5 1e14
setplot previous
write @RUN@/noise_buffer_second.raw onoise_spectrum
noise v(even_out) Veven_drive2 dec 10 1e5 1e14
setplot previous
write @RUN@/noise_buffer_last.raw onoise_spectrum
.endc
.end
