known clocks for the measurement tests
* ref at 400 MHz, div 25 ps behind it, out at 6.4 GHz with 30% duty, vdd_i drawing 1 mA
vref ref 0 pulse(0 0.7 1n 10p 10p 1.24n 2.5n)
vdiv div 0 pulse(0 0.7 1.025n 10p 10p 1.24n 2.5n)
vout out 0 pulse(0 0.7 1n 10p 10p 36.875p 156.25p)
vsupply supply 0 0.7
rload supply 0 700
.options method=trap
.tran 1p 46n 0 1p
.end
