known gate output for the gate measurement
* ck at 6.4 GHz, and ck_out a 30% copy of it 20 ps behind from 2 ns on
Vdd vdd 0 0.7
Vck ck 0 pulse(0 0.7 0 10p 10p 68.125p 156.25p)
Vout ck_out 0 pulse(0 0.7 2.05125n 10p 10p 36.875p 156.25p)
.options method=trap
.control
tran 1p 12n
write known_gate.raw v(vdd) v(ck) v(ck_out)
.endc
.end
