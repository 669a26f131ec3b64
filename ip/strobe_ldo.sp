.subckt strobe_ldo vdd vss vctrl vreg ibias seg0 seg1 seg2 seg3
Xamp vdd vss vctrl vreg gate ibias strobe_ldo_amp
Xpass vdd vss gate vreg seg0 seg1 seg2 seg3 strobe_ldo_pass

* WIRES
Cw_gate gate vss {cwire_local*cscale}
.ends

.subckt strobe_ldo_amp vdd vss inp inn out ibias
.param dvt_in_p={agauss(0,sigma_vt,1)} dvt_in_n={agauss(0,sigma_vt,1)}
.param dvt_load_p={agauss(0,sigma_vt,1)} dvt_load_n={agauss(0,sigma_vt,1)}
.param dvt_copy_p={agauss(0,sigma_vt,1)} dvt_copy_n={agauss(0,sigma_vt,1)}
.param dvt_sink_d={agauss(0,sigma_vt,1)} dvt_sink_o={agauss(0,sigma_vt,1)}

* INPUT PAIR
Ntail tail ibias vss vss nmos_lvt l=42n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ 10 uA, a copy of the bias reference device
Ninp dp inp tail vss nmos_slvt l=42n nfin=10 asej={ajn(10)} adej={ajn(10)} psej={pjn(10)} pdej={pjn(10)} delvtrand={mismatch*dvt_in_p} $ 0.5 uA/fin, VGS near 0.19 V keeps the tail 0.15 V at VCTRL 0.35 V, gm/ID 28 (gmid_tt)
Ninn dn inn tail vss nmos_slvt l=42n nfin=10 asej={ajn(10)} adej={ajn(10)} psej={pjn(10)} pdej={pjn(10)} delvtrand={mismatch*dvt_in_n} $ as Ninp

* MIRROR LOADS
* Low-density slvt loads keep the pair's drains high enough for VCTRL 0.55 V at 0.665 V supply.
Nloadp dp dp vdd vdd pmos_slvt l=42n nfin=10 asej={ajn(10)} adej={ajn(10)} psej={pjn(10)} pdej={pjn(10)} delvtrand={mismatch*dvt_load_p} $ 0.5 uA/fin, VSG near 0.2 V (gmid_tt)
Nloadn dn dn vdd vdd pmos_slvt l=42n nfin=10 asej={ajn(10)} adej={ajn(10)} psej={pjn(10)} pdej={pjn(10)} delvtrand={mismatch*dvt_load_n} $ as Nloadp
Ncopyp dsink dp vdd vdd pmos_slvt l=42n nfin=40 asej={ajn(40)} adej={ajn(40)} psej={pjn(40)} pdej={pjn(40)} delvtrand={mismatch*dvt_copy_p} $ 4x copy, 20 uA
Ncopyn out dn vdd vdd pmos_slvt l=42n nfin=40 asej={ajn(40)} adej={ajn(40)} psej={pjn(40)} pdej={pjn(40)} delvtrand={mismatch*dvt_copy_n} $ 4x copy, 20 uA at gm/gds 90 (gmid_tt)

* OUTPUT SINK
* Cascodes with their gates on the bias line double the gain, so VREG keeps within a few mV of VCTRL from 0.5 to 4 mA.
Ncascd dsink ibias sinkd vss nmos_slvt l=42n nfin=20 asej={ajn(20)} adej={ajn(20)} psej={pjn(20)} pdej={pjn(20)} $ 1 uA/fin, VGS near 0.22 V leaves the sinks 0.13 V or more (gmid_ff)
Nsinkd sinkd dsink vss vss nmos_rvt l=42n nfin=8 asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)} delvtrand={mismatch*dvt_sink_d} $ rvt puts the balanced output near 0.45 V, the middle of the pass gate range
Ncasco out ibias sinko vss nmos_slvt l=42n nfin=20 asej={ajn(20)} adej={ajn(20)} psej={pjn(20)} pdej={pjn(20)} $ as Ncascd
Nsinko sinko dsink vss vss nmos_rvt l=42n nfin=8 asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)} delvtrand={mismatch*dvt_sink_o} $ as Nsinkd

* WIRES
Cw_tail tail vss {cwire_local*cscale}
Cw_dp dp vss {cwire_local*cscale}
Cw_dn dn vss {cwire_local*cscale}
Cw_dsink dsink vss {cwire_local*cscale}
Cw_sinkd sinkd vss {cwire_local*cscale}
Cw_sinko sinko vss {cwire_local*cscale}
.ends

.subckt strobe_ldo_pass vdd vss gate vreg seg0 seg1 seg2 seg3
* MILLER COMPENSATION
* The series resistor puts the zero in the left half plane, which holds the phase margin at light load.
Cmiller gate miller {80f*cscale} $ sets the crossover between 0.2 and 1.4 GHz with the amplifier's 0.5 mS
Rnull miller vreg {1k*rscale} $ near 1/gm of the pass device at 0.5 mA

* SEGMENT 0
Nswitch0 gate seg0 gate0 vss nmos_slvt l=21n nfin=8 asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)} $ slvt, so it still conducts with the gate near 0.5 V at light load
Npull0 gate0 seg0 vdd vdd pmos_lvt l=21n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ parks an idle segment off
Npass0 vreg gate0 vdd vdd pmos_slvt l=21n nfin=200 asej={ajn(200)} adej={ajn(200)} psej={pjn(200)} pdej={pjn(200)} $ a quarter of the pass device, whose 800 fins carry 4 mA at 60 mV drop at ss

* SEGMENT 1
Nswitch1 gate seg1 gate1 vss nmos_slvt l=21n nfin=8 asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)} $ as segment 0
Npull1 gate1 seg1 vdd vdd pmos_lvt l=21n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ as segment 0
Npass1 vreg gate1 vdd vdd pmos_slvt l=21n nfin=200 asej={ajn(200)} adej={ajn(200)} psej={pjn(200)} pdej={pjn(200)} $ as segment 0

* SEGMENT 2
Nswitch2 gate seg2 gate2 vss nmos_slvt l=21n nfin=8 asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)} $ as segment 0
Npull2 gate2 seg2 vdd vdd pmos_lvt l=21n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ as segment 0
Npass2 vreg gate2 vdd vdd pmos_slvt l=21n nfin=200 asej={ajn(200)} adej={ajn(200)} psej={pjn(200)} pdej={pjn(200)} $ as segment 0

* SEGMENT 3
Nswitch3 gate seg3 gate3 vss nmos_slvt l=21n nfin=8 asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)} $ as segment 0
Npull3 gate3 seg3 vdd vdd pmos_lvt l=21n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ as segment 0
Npass3 vreg gate3 vdd vdd pmos_slvt l=21n nfin=200 asej={ajn(200)} adej={ajn(200)} psej={pjn(200)} pdej={pjn(200)} $ as segment 0

* WIRES
Cw_miller miller vss {cwire_local*cscale}
Cw_gate0 gate0 vss {cwire_local*cscale}
Cw_gate1 gate1 vss {cwire_local*cscale}
Cw_gate2 gate2 vss {cwire_local*cscale}
Cw_gate3 gate3 vss {cwire_local*cscale}
.ends
