Thermal noise of 1 kOhm across 1 pF, a known kT/C
* At 27 C, 4kTR is 1.6576e-17 V^2/Hz and the pole lies at 159.15 MHz.
vin in 0 dc 0 ac 1
R1 in out 1k
C1 out 0 1p

.control
noise v(out) vin dec 20 1e5 1e13
setplot previous
write known_noise.raw onoise_spectrum
.endc
.end
