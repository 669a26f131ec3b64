known clocks for the measurement tests
* ref at 400 MHz, div 25 ps behind it, out at 6.4 GHz with 30% duty, vdd_i drawing 1 mA
* ctrl ramping from 0.45 to 0.454 V with 0.4 mV at 400 MHz on it
vref ref 0 pulse(0 0.7 1n 10p 10p 1.24n 2.5n)
vdiv div 0 pulse(0 0.7 1.025n 10p 10p 1.24n 2.5n)
vout out 0 pulse(0 0.7 1n 10p 10p 36.875p 156.25p)
vsupply supply 0 0.7
rload supply 0 700
vramp level 0 pwl(0 0.45 46n 0.454)
vripple ctrl level sin(0 0.4m 400meg)
.options method=trap
.tran 1p 46n 0 1p
.end
