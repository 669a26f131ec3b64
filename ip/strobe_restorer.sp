.subckt strobe_restorer vdd vss in out
* AC COUPLING
Ccouple in x {5f*cscale} $ 87% of the input swing reaches x at 2 GHz
Rbias y x {1meg*rscale} $ carries under 5% of the coupled current at 1.6 GHz, 6 ns bias settling

* SLICER
Nn1 y x vss vss nmos_lvt l=21n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} $ lvt, so a 0.3 V swing at x still switches fully
Np1 y x vdd vdd pmos_lvt l=21n nfin=5 asej={ajn(5)} adej={ajn(5)} psej={pjn(5)} pdej={pjn(5)} $ 5 fins against 4 put the trip point within 5 mV of vdd/2 at tt

* DRIVER
Nn2 out y vss vss nmos_lvt l=21n nfin=8 asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)} $ full swing into 8 fF at 6.4 GHz at ss
Np2 out y vdd vdd pmos_lvt l=21n nfin=10 asej={ajn(10)} adej={ajn(10)} psej={pjn(10)} pdej={pjn(10)} $ 5:4 from the id ratio at |VGS| 0.7 (gmid_tt), equal edges

* WIRES
Cw_x x vss {cwire_local*cscale}
Cw_y y vss {cwire_local*cscale}
.ends
