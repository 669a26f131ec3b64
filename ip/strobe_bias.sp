.subckt strobe_bias vdd vss ibias_amp ibias_pump vmid
.param dvt_core_n1={agauss(0,sigma_vt,1)} dvt_core_n2={agauss(0,sigma_vt,1)}
.param dvt_core_p1={agauss(0,sigma_vt,1)} dvt_core_p2={agauss(0,sigma_vt,1)}
.param dvt_line_p={agauss(0,sigma_vt,1)} dvt_line_n={agauss(0,sigma_vt,1)}
.param dvt_ref_in1={agauss(0,sigma_vt,1)} dvt_ref_in2={agauss(0,sigma_vt,1)}
.param dvt_ref_ld1={agauss(0,sigma_vt,1)} dvt_ref_ld2={agauss(0,sigma_vt,1)}

* BETA MULTIPLIER
* The 32:1 pair and the degenerated PMOS mirrors hold the current to a few percent per 10 mV of
* threshold error. A plain 4:1 cell at this supply moves by 30%.
Nn1 core core vss vss nmos_slvt l=42n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} delvtrand={mismatch*dvt_core_n1} $ slvt at 5 uA/fin, VGS 0.31 V leaves Np1 0.2 V at ss (gmid_ss)
Nn2 pgate core rdeg vss nmos_slvt l=42n nfin=64 asej={ajn(64)} adej={ajn(64)} psej={pjn(64)} pdej={pjn(64)} delvtrand={mismatch*dvt_core_n2} $ 32x Nn1 at 0.16 uA/fin, VGS about 0.15 V lower (gmid_tt)
Rdeg rdeg vss {15k*rscale} $ sets 10 uA at tt
Np1 core pgate source1 vdd pmos_slvt l=42n nfin=8 asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)} delvtrand={mismatch*dvt_core_p1} $ 1.25 uA/fin, VSG near 0.23 V (gmid_ss)
Np2 pgate pgate source2 vdd pmos_slvt l=42n nfin=8 asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)} delvtrand={mismatch*dvt_core_p2} $ as Np1
Rsource1 vdd source1 {12k*rscale} $ 0.12 V of degeneration, the most that leaves Nn2 0.1 V at ss
Rsource2 vdd source2 {12k*rscale} $ as Rsource1

* AMPLIFIER LINE
Np3 ibias_amp pgate source3 vdd pmos_slvt l=42n nfin=8 asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)} delvtrand={mismatch*dvt_line_p} $ third copy of the core current
Rsource3 vdd source3 {12k*rscale} $ as Rsource1
Nline ibias_amp ibias_amp vss vss nmos_lvt l=42n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} delvtrand={mismatch*dvt_line_n} $ the reference device of the line: 10 uA at 5 uA/fin, gm/ID 12 (gmid_tt)
Cfilt ibias_amp vss {0.2p*cscale} $ keeps kicks from the consumers' gates off the line, and more would slow start-up

* START-UP
Rstart vdd kick {1meg*rscale} $ 0.7 uA, below what Nsense draws at the working point at every corner
Nsense kick ibias_amp vss vss nmos_rvt l=42n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ rvt, 1 to 2.5 uA at the working point (gmid tables), so the kick lasts until the core is near full current
Nkick pgate kick core vss nmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ draws current through Np2 into Nn1 while the core is off

* REFERENCE DIVIDER
Rtop vdd vref {200k*rscale} $ vref = 5/7 vdd, 1 uA in the string
Rcentre vref vmid {50k*rscale} $ vmid = 9/14 vdd
Rbottom vmid vss {450k*rscale}

* PUMP REFERENCE
* The amplifier holds 2/7 vdd across Rref, and the whole resistor current leaves through
* ibias_pump, so the pump current goes as vdd/rscale with no mirror in the path.
Rref vdd sense {20k*rscale} $ 0.2 V / 20k = 10 uA at tt
Nout ibias_pump rgate sense vdd pmos_slvt l=42n nfin=48 asej={ajn(48)} adej={ajn(48)} psej={pjn(48)} pdej={pjn(48)} $ 0.2 uA/fin, VSG near 0.15 V puts its gate level with the load diode so the amplifier balances (gmid_tt)
Ntail rtail ibias_amp vss vss nmos_lvt l=42n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ 5 uA tail from the line
Nin1 rdiode vref rtail vss nmos_lvt l=42n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} delvtrand={mismatch*dvt_ref_in1} $ 2.5 uA/fin at a 0.5 V common mode, gm/ID 17 (gmid_tt)
Nin2 rgate sense rtail vss nmos_lvt l=42n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} delvtrand={mismatch*dvt_ref_in2} $ as Nin1
Nload1 rdiode rdiode vdd vdd pmos_lvt l=42n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} delvtrand={mismatch*dvt_ref_ld1} $ 2.5 uA/fin, VSG 0.35 V (gmid_tt)
Nload2 rgate rdiode vdd vdd pmos_lvt l=42n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} delvtrand={mismatch*dvt_ref_ld2} $ as Nload1
Ccomp rgate vdd {0.1p*cscale} $ dominant pole of the reference loop

* WIRES
Cw_core core vss {cwire_local*cscale}
Cw_pgate pgate vss {cwire_local*cscale}
Cw_rdeg rdeg vss {cwire_local*cscale}
Cw_source1 source1 vss {cwire_local*cscale}
Cw_source2 source2 vss {cwire_local*cscale}
Cw_source3 source3 vss {cwire_local*cscale}
Cw_kick kick vss {cwire_local*cscale}
Cw_vref vref vss {cwire_local*cscale}
Cw_sense sense vss {cwire_local*cscale}
Cw_rgate rgate vss {cwire_local*cscale}
Cw_rtail rtail vss {cwire_local*cscale}
Cw_rdiode rdiode vss {cwire_local*cscale}
.ends
