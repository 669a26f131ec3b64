.subckt strobe_ldo vdd vss vctrl vreg ibias seg0 seg1 seg2 seg3
Xamp vdd vss vctrl vreg gate ibias seg3 strobe_ldo_amp
Xpass vdd vss gate vreg seg0 seg1 seg2 seg3 strobe_ldo_pass

* WIRES
Cw_gate gate vss {cwire_local*cscale}
.ends

.subckt strobe_ldo_amp vdd vss inp inn out ibias started
.param dvt_first_p={agauss(0,sigma_vt,1)} dvt_first_n={agauss(0,sigma_vt,1)}
.param dvt_in_p={agauss(0,sigma_vt,1)} dvt_in_n={agauss(0,sigma_vt,1)}
.param dvt_load_p={agauss(0,sigma_vt,1)} dvt_load_n={agauss(0,sigma_vt,1)}
.param dvt_copy_p={agauss(0,sigma_vt,1)} dvt_copy_n={agauss(0,sigma_vt,1)}
.param dvt_sink_d={agauss(0,sigma_vt,1)} dvt_sink_o={agauss(0,sigma_vt,1)}

* TAIL FILTER
* The tails take the bias line through a 3 kHz low-pass. A seed's offset in the second stage
* unbalances the first, which then passes the line's noise, copied 56 times into its tail. What
* is left is the resistor's own noise current into the capacitor, so R times C squared sets the
* size. A transmission gate shorts the resistor until the last pass segment is enabled, so the
* capacitor charges with the line at power-up instead of over 60 us.
Rtail ibias tail_bias {80meg*rscale} $ 17 pA of gate leakage at ss drops 1.6 mV
Ctail tail_bias vss {0.7p*cscale} $ small enough for the line to settle at ss and -40 C before the bypass opens, with power-good at the supply step
Nbypassn ibias waiting tail_bias vss nmos_slvt l=21n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} $ with Nbypassp, about 2 kOhm against the line's own 8 kOhm
Nbypassp ibias started tail_bias vdd pmos_slvt l=21n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} $ as Nbypassn, and its charge on opening largely cancels that of Nbypassn
Nwaitingn waiting started vss vss nmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ drives the bypass gate only
Nwaitingp waiting started vdd vdd pmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ as Nwaitingn

* FIRST STAGE
* Resistor loads, because a device load at this headroom adds about as much noise as the input
* device it serves. The stage gain of about 4 divides the second stage's noise.
Ntail1 tail1 tail_bias vss vss nmos_lvt l=42n nfin=112 asej={ajn(112)} adej={ajn(112)} psej={pjn(112)} pdej={pjn(112)} $ 56 copies of the bias reference device, 560 uA
Nfirstp fp inp tail1 vss nmos_slvt l=42n nfin=640 asej={ajn(640)} adej={ajn(640)} psej={pjn(640)} pdej={pjn(640)} delvtrand={mismatch*dvt_first_p} $ 0.43 uA/fin, gm/ID 30 at tt and 22 at ss; this pair sets most of the noise (gmid tables)
Nfirstn fn inn tail1 vss nmos_slvt l=42n nfin=640 asej={ajn(640)} adej={ajn(640)} psej={pjn(640)} pdej={pjn(640)} delvtrand={mismatch*dvt_first_n} $ as Nfirstp
Rfirstp vdd fp {560*rscale} $ 0.16 V at tt and 0.19 V at ss, which leaves the pair 0.1 V at VCTRL 0.55 V (ss)
Rfirstn vdd fn {560*rscale} $ as Rfirstp

* SECOND STAGE
* Driven from the first stage's drains, so its inputs sit 0.12 to 0.19 V below vdd at every VCTRL.
Ntail tail tail_bias vss vss nmos_lvt l=42n nfin=36 asej={ajn(36)} adej={ajn(36)} psej={pjn(36)} pdej={pjn(36)} $ 180 uA
Ninp dp fn tail vss nmos_lvt l=42n nfin=288 asej={ajn(288)} adej={ajn(288)} psej={pjn(288)} pdej={pjn(288)} delvtrand={mismatch*dvt_in_p} $ 0.31 uA/fin keeps gm/ID near 30 (gmid_tt); lvt for 60 mV more VGS, so the pair stays saturated at ff when a low seed leaves its gates 60 mV below vdd
Ninn dn fp tail vss nmos_lvt l=42n nfin=288 asej={ajn(288)} adej={ajn(288)} psej={pjn(288)} pdej={pjn(288)} delvtrand={mismatch*dvt_in_n} $ as Ninp

* MIRROR LOADS
Nloadp dp dp vdd vdd pmos_slvt l=42n nfin=72 asej={ajn(72)} adej={ajn(72)} psej={pjn(72)} pdej={pjn(72)} delvtrand={mismatch*dvt_load_p} $ 1.25 uA/fin, VSG near 0.24 V, gm/ID 17 (gmid_tt)
Nloadn dn dn vdd vdd pmos_slvt l=42n nfin=72 asej={ajn(72)} adej={ajn(72)} psej={pjn(72)} pdej={pjn(72)} delvtrand={mismatch*dvt_load_n} $ as Nloadp
Ncopyp dsink dp vdd vdd pmos_slvt l=42n nfin=72 asej={ajn(72)} adej={ajn(72)} psej={pjn(72)} pdej={pjn(72)} delvtrand={mismatch*dvt_copy_p} $ 1:1 copy, the lowest noise per microampere of the output branch
Ncopyn out dn vdd vdd pmos_slvt l=42n nfin=72 asej={ajn(72)} adej={ajn(72)} psej={pjn(72)} pdej={pjn(72)} delvtrand={mismatch*dvt_copy_n} $ as Ncopyp

* OUTPUT SINK
* Cascodes with their gates on the bias line raise the gain, and the sinks leave the output free
* to about 0.3 V, which the pass gate needs at full ring current at ss.
Ncascd dsink ibias sinkd vss nmos_slvt l=42n nfin=144 asej={ajn(144)} adej={ajn(144)} psej={pjn(144)} pdej={pjn(144)} $ 0.63 uA/fin, VGS near 0.2 V leaves the sinks 0.14 V or more
Nsinkd sinkd dsink vss vss nmos_rvt l=42n nfin=36 asej={ajn(36)} adej={ajn(36)} psej={pjn(36)} pdej={pjn(36)} delvtrand={mismatch*dvt_sink_d} $ 2.5 uA/fin; rvt puts the balanced output near 0.4 V, inside the pass gate range
Ncasco out ibias sinko vss nmos_slvt l=42n nfin=144 asej={ajn(144)} adej={ajn(144)} psej={pjn(144)} pdej={pjn(144)} $ as Ncascd
Nsinko sinko dsink vss vss nmos_rvt l=42n nfin=36 asej={ajn(36)} adej={ajn(36)} psej={pjn(36)} pdej={pjn(36)} delvtrand={mismatch*dvt_sink_o} $ as Nsinkd

* WIRES
Cw_tail_bias tail_bias vss {cwire_local*cscale}
Cw_waiting waiting vss {cwire_local*cscale}
Cw_tail1 tail1 vss {cwire_local*cscale}
Cw_fp fp vss {cwire_local*cscale}
Cw_fn fn vss {cwire_local*cscale}
Cw_tail tail vss {cwire_local*cscale}
Cw_dp dp vss {cwire_local*cscale}
Cw_dn dn vss {cwire_local*cscale}
Cw_dsink dsink vss {cwire_local*cscale}
Cw_sinkd sinkd vss {cwire_local*cscale}
Cw_sinko sinko vss {cwire_local*cscale}
.ends

.subckt strobe_ldo_pass vdd vss gate vreg seg0 seg1 seg2 seg3
* MILLER COMPENSATION
Cmiller gate miller {1.4p*cscale} $ loop crossover 0.18 to 1.4 GHz over corners, window and ring load
Rnull miller vreg {60*rscale} $ puts the zero near the crossover, for at least 65 degrees up to 2 pF on VREG

* SEGMENT 0
* A transmission gate, since the gate level runs from 0.3 to 0.55 V, where an NMOS switch alone
* is weak at 0.665 V supply.
Ninvn0 segn0 seg0 vss vss nmos_lvt l=21n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ drives the 16-fin switch only
Ninvp0 segn0 seg0 vdd vdd pmos_lvt l=21n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ as Ninvn0
Nswitchn0 gate seg0 gate0 vss nmos_slvt l=21n nfin=16 asej={ajn(16)} adej={ajn(16)} psej={pjn(16)} pdej={pjn(16)} $ with Nswitchp0, keeps the switch's own noise under 0.5 nV/sqrt(Hz) on VREG at 200 MHz
Nswitchp0 gate segn0 gate0 vdd pmos_slvt l=21n nfin=16 asej={ajn(16)} adej={ajn(16)} psej={pjn(16)} pdej={pjn(16)} $ as Nswitchn0
Npull0 gate0 seg0 vdd vdd pmos_lvt l=21n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ parks an idle segment off
Npass0 vreg gate0 vdd vdd pmos_slvt l=21n nfin=256 asej={ajn(256)} adej={ajn(256)} psej={pjn(256)} pdej={pjn(256)} $ a quarter of the pass device, whose 1024 fins carry 4.9 mA at 115 mV drop with the gate at 0.3 V (ss)

* SEGMENT 1
Ninvn1 segn1 seg1 vss vss nmos_lvt l=21n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ as segment 0
Ninvp1 segn1 seg1 vdd vdd pmos_lvt l=21n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ as segment 0
Nswitchn1 gate seg1 gate1 vss nmos_slvt l=21n nfin=16 asej={ajn(16)} adej={ajn(16)} psej={pjn(16)} pdej={pjn(16)} $ as segment 0
Nswitchp1 gate segn1 gate1 vdd pmos_slvt l=21n nfin=16 asej={ajn(16)} adej={ajn(16)} psej={pjn(16)} pdej={pjn(16)} $ as segment 0
Npull1 gate1 seg1 vdd vdd pmos_lvt l=21n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ as segment 0
Npass1 vreg gate1 vdd vdd pmos_slvt l=21n nfin=256 asej={ajn(256)} adej={ajn(256)} psej={pjn(256)} pdej={pjn(256)} $ as segment 0

* SEGMENT 2
Ninvn2 segn2 seg2 vss vss nmos_lvt l=21n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ as segment 0
Ninvp2 segn2 seg2 vdd vdd pmos_lvt l=21n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ as segment 0
Nswitchn2 gate seg2 gate2 vss nmos_slvt l=21n nfin=16 asej={ajn(16)} adej={ajn(16)} psej={pjn(16)} pdej={pjn(16)} $ as segment 0
Nswitchp2 gate segn2 gate2 vdd pmos_slvt l=21n nfin=16 asej={ajn(16)} adej={ajn(16)} psej={pjn(16)} pdej={pjn(16)} $ as segment 0
Npull2 gate2 seg2 vdd vdd pmos_lvt l=21n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ as segment 0
Npass2 vreg gate2 vdd vdd pmos_slvt l=21n nfin=256 asej={ajn(256)} adej={ajn(256)} psej={pjn(256)} pdej={pjn(256)} $ as segment 0

* SEGMENT 3
Ninvn3 segn3 seg3 vss vss nmos_lvt l=21n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ as segment 0
Ninvp3 segn3 seg3 vdd vdd pmos_lvt l=21n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ as segment 0
Nswitchn3 gate seg3 gate3 vss nmos_slvt l=21n nfin=16 asej={ajn(16)} adej={ajn(16)} psej={pjn(16)} pdej={pjn(16)} $ as segment 0
Nswitchp3 gate segn3 gate3 vdd pmos_slvt l=21n nfin=16 asej={ajn(16)} adej={ajn(16)} psej={pjn(16)} pdej={pjn(16)} $ as segment 0
Npull3 gate3 seg3 vdd vdd pmos_lvt l=21n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ as segment 0
Npass3 vreg gate3 vdd vdd pmos_slvt l=21n nfin=256 asej={ajn(256)} adej={ajn(256)} psej={pjn(256)} pdej={pjn(256)} $ as segment 0

* WIRES
Cw_miller miller vss {cwire_local*cscale}
Cw_segn0 segn0 vss {cwire_local*cscale}
Cw_segn1 segn1 vss {cwire_local*cscale}
Cw_segn2 segn2 vss {cwire_local*cscale}
Cw_segn3 segn3 vss {cwire_local*cscale}
Cw_gate0 gate0 vss {cwire_local*cscale}
Cw_gate1 gate1 vss {cwire_local*cscale}
Cw_gate2 gate2 vss {cwire_local*cscale}
Cw_gate3 gate3 vss {cwire_local*cscale}
.ends
