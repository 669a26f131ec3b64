.subckt strobe_ring vdd vreg vss band0 band1 band2 ring_out
* RING
Nn1 ring1 ring3 vss vss nmos_slvt l=42n nfin=400 asej={ajn(400)} adej={ajn(400)} psej={pjn(400)} pdej={pjn(400)} $ slvt for the lowest Kvco/f, 42n for flicker, 400 fins for 3.4 mA (1.5 mW) at VREG 0.45
Np1 ring1 ring3 vreg vreg pmos_slvt l=42n nfin=600 asej={ajn(600)} adej={ajn(600)} psej={pjn(600)} pdej={pjn(600)} $ 1.5x the nmos, id per fin 10.4 against 16.2 uA at |VGS| 0.45 (gmid_tt)
Cload1 ring1 vss {170f*cscale} $ with the device load, puts band 7 at 7.7 GHz at ss and VREG 0.55
Nn2 ring2 ring1 vss vss nmos_slvt l=42n nfin=400 asej={ajn(400)} adej={ajn(400)} psej={pjn(400)} pdej={pjn(400)} $ as stage 1
Np2 ring2 ring1 vreg vreg pmos_slvt l=42n nfin=600 asej={ajn(600)} adej={ajn(600)} psej={pjn(600)} pdej={pjn(600)} $ as stage 1
Cload2 ring2 vss {170f*cscale} $ as stage 1
Nn3 ring3 ring2 vss vss nmos_slvt l=42n nfin=400 asej={ajn(400)} adej={ajn(400)} psej={pjn(400)} pdej={pjn(400)} $ as stage 1
Np3 ring3 ring2 vreg vreg pmos_slvt l=42n nfin=600 asej={ajn(600)} adej={ajn(600)} psej={pjn(600)} pdej={pjn(600)} $ as stage 1
Cload3 ring3 vss {170f*cscale} $ as stage 1, the restorer adds about 1 fF

* BAND BANK
* The PMOS switches tie each plate to vdd and take the band bits directly, so a 0 bit
* switches its capacitor in and the bank needs no complement inverters.
Cband1_0 ring1 plate1_0 {45f*cscale} $ unit step, band 7 runs 1.9x band 0 at VREG 0.45
Nsw1_0 plate1_0 band0 vdd vdd pmos_slvt l=21n nfin=64 asej={ajn(64)} adej={ajn(64)} psej={pjn(64)} pdej={pjn(64)} $ Ron*C 4.6 ps at tt, against a 26 ps stage delay at 6.4 GHz
Cband1_1 ring1 plate1_1 {90f*cscale} $ 2 units
Nsw1_1 plate1_1 band1 vdd vdd pmos_slvt l=21n nfin=128 asej={ajn(128)} adej={ajn(128)} psej={pjn(128)} pdej={pjn(128)} $ scaled with its capacitor
Cband1_2 ring1 plate1_2 {180f*cscale} $ 4 units
Nsw1_2 plate1_2 band2 vdd vdd pmos_slvt l=21n nfin=256 asej={ajn(256)} adej={ajn(256)} psej={pjn(256)} pdej={pjn(256)} $ scaled with its capacitor
Cband2_0 ring2 plate2_0 {45f*cscale} $ as node 1
Nsw2_0 plate2_0 band0 vdd vdd pmos_slvt l=21n nfin=64 asej={ajn(64)} adej={ajn(64)} psej={pjn(64)} pdej={pjn(64)} $ as node 1
Cband2_1 ring2 plate2_1 {90f*cscale} $ as node 1
Nsw2_1 plate2_1 band1 vdd vdd pmos_slvt l=21n nfin=128 asej={ajn(128)} adej={ajn(128)} psej={pjn(128)} pdej={pjn(128)} $ as node 1
Cband2_2 ring2 plate2_2 {180f*cscale} $ as node 1
Nsw2_2 plate2_2 band2 vdd vdd pmos_slvt l=21n nfin=256 asej={ajn(256)} adej={ajn(256)} psej={pjn(256)} pdej={pjn(256)} $ as node 1
Cband3_0 ring3 plate3_0 {45f*cscale} $ as node 1
Nsw3_0 plate3_0 band0 vdd vdd pmos_slvt l=21n nfin=64 asej={ajn(64)} adej={ajn(64)} psej={pjn(64)} pdej={pjn(64)} $ as node 1
Cband3_1 ring3 plate3_1 {90f*cscale} $ as node 1
Nsw3_1 plate3_1 band1 vdd vdd pmos_slvt l=21n nfin=128 asej={ajn(128)} adej={ajn(128)} psej={pjn(128)} pdej={pjn(128)} $ as node 1
Cband3_2 ring3 plate3_2 {180f*cscale} $ as node 1
Nsw3_2 plate3_2 band2 vdd vdd pmos_slvt l=21n nfin=256 asej={ajn(256)} adej={ajn(256)} psej={pjn(256)} pdej={pjn(256)} $ as node 1

* OUTPUT
Xrestore vdd vss ring3 ring_out strobe_restorer

* WIRES
Cw_ring1 ring1 vss {cwire_local*cscale}
Cw_ring2 ring2 vss {cwire_local*cscale}
Cw_ring3 ring3 vss {cwire_local*cscale}
Cw_plate1_0 plate1_0 vss {cwire_local*cscale}
Cw_plate1_1 plate1_1 vss {cwire_local*cscale}
Cw_plate1_2 plate1_2 vss {cwire_local*cscale}
Cw_plate2_0 plate2_0 vss {cwire_local*cscale}
Cw_plate2_1 plate2_1 vss {cwire_local*cscale}
Cw_plate2_2 plate2_2 vss {cwire_local*cscale}
Cw_plate3_0 plate3_0 vss {cwire_local*cscale}
Cw_plate3_1 plate3_1 vss {cwire_local*cscale}
Cw_plate3_2 plate3_2 vss {cwire_local*cscale}
.ends
