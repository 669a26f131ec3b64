known divider for the divider measurement
* ck at 3.2 GHz from 0.5 ns, div rising on every fifth ck rise and high for two ck periods,
* the supply drawing 1 mA
Vdd vdd 0 0.7
Rload vdd 0 700
Vck ck 0 pulse(0 0.7 0.5n 10p 10p 146.25p 312.5p)
Vdiv div 0 pulse(0 0.7 1.14n 10p 10p 615p 1562.5p)
.options method=trap
.control
tran 1p 20n
write known_divider.raw v(vdd) v(ck) v(div) i(Vdd)
.endc
.end
