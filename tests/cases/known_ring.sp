known ring clock for the ring and restorer measurements
* ring_out at 5 GHz with 80 ps high, VREG drawing 2 mA, 10 and 20 uA through the restorer devices,
* and out a copy of ring_out for the restorer measurement with vdd drawing 10 uA
Vdd vdd 0 0.7
Rdd vdd 0 70k
Vring ring_out 0 pulse(0 0.7 0.1n 10p 10p 70p 200p)
Vout out 0 pulse(0 0.7 0.1n 10p 10p 70p 200p)
Vreg vreg 0 0.45
Rreg vreg 0 225
Vpull pull 0 0.7
Rpull pull 0 70k
Vdrive drive 0 0.7
Rdrive drive 0 35k
.options method=trap
.control
tran 1p 2n
let ipull = i(Vpull)
let idrive = i(Vdrive)
write known_ring.raw v(ring_out) v(out) v(vdd) i(Vdd) i(Vreg) ipull idrive
.endc
.end
