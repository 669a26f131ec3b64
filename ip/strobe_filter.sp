.subckt strobe_filter vdd vss vctrl vmid hold ibias
.param dvt_pair_f={agauss(0,sigma_vt,1)} dvt_pair_m={agauss(0,sigma_vt,1)}
.param dvt_load_f={agauss(0,sigma_vt,1)} dvt_load_g={agauss(0,sigma_vt,1)}

* LOOP FILTER
Rzero vctrl inner {3k*rscale}
C1 inner vss {80p*cscale}
C2 vctrl vss {2.67p*cscale}

* HOLD SWITCHES
* The hold switch is rvt because in lock it stands off VCTRL from the follower output, which
* the sink holds at 0 V. Its leakage is the filter's leakage.
Ninvn hold_n hold vss vss nmos_lvt l=21n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} $ drives the 400 fins of switch PMOS gates
Ninvp hold_n hold vdd vdd pmos_lvt l=21n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} $ as Ninvn
Nholdn follow hold vctrl vss nmos_rvt l=21n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} $ helps only near 0 V early in precharge, 0.3 nA/fin off at 125 C
Nholdp follow hold_n vctrl vdd pmos_rvt l=21n nfin=160 asej={ajn(160)} adej={ajn(160)} psej={pjn(160)} pdej={pjn(160)} $ 170 ohm at VSG 0.43 V (ss), 0.034 nA/fin off at VCTRL 0.55 V
Nshortn vctrl hold inner vss nmos_lvt l=21n nfin=16 asej={ajn(16)} adej={ajn(16)} psej={pjn(16)} pdej={pjn(16)} $ no standing voltage across it in lock, so lvt costs no leakage
Nshortp vctrl hold_n inner vdd pmos_slvt l=21n nfin=240 asej={ajn(240)} adej={ajn(240)} psej={pjn(240)} pdej={pjn(240)} $ 66 ohm at VSG 0.43 V (ss) across the 3.45k resistor

* VMID FOLLOWER
* Enabled by hold only. Its sink stays on, so in lock it parks the follower output at 0 V.
Ntail tail ibias enable vss nmos_lvt l=42n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ 10 uA from the bias line
Nenable enable hold vss vss nmos_lvt l=21n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} $ under 10 mV drop at 10 uA
Npairf diode follow tail vss nmos_slvt l=42n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} delvtrand={mismatch*dvt_pair_f} $ 1.25 uA/fin, gm/ID 22 (gmid_tt)
Npairm drive vmid tail vss nmos_slvt l=42n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} delvtrand={mismatch*dvt_pair_m} $ as Npairf
Nloadf diode diode vdd vdd pmos_slvt l=42n nfin=10 asej={ajn(10)} adej={ajn(10)} psej={pjn(10)} pdej={pjn(10)} delvtrand={mismatch*dvt_load_f} $ 0.5 uA/fin, VSG near 0.2 V keeps the pair out of triode (gmid_tt)
Nloadg drive diode vdd vdd pmos_slvt l=42n nfin=10 asej={ajn(10)} adej={ajn(10)} psej={pjn(10)} pdej={pjn(10)} delvtrand={mismatch*dvt_load_g} $ as Nloadf
Npass follow drive vdd vdd pmos_rvt l=21n nfin=200 asej={ajn(200)} adej={ajn(200)} psej={pjn(200)} pdej={pjn(200)} $ rvt keeps its gate 0.2 V below vdd at 20 uA, and it gives about 0.7 mA with the gate at 0.25 V (ss)
Nsink follow ibias vss vss nmos_lvt l=42n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} $ 20 uA, which also pulls VCTRL down when it is parked from above
Noff drive hold vdd vdd pmos_lvt l=21n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ turns the pass device off with hold low

* WIRES
Cw_inner inner vss {cwire_local*cscale}
Cw_hold_n hold_n vss {cwire_local*cscale}
Cw_follow follow vss {cwire_local*cscale}
Cw_tail tail vss {cwire_local*cscale}
Cw_enable enable vss {cwire_local*cscale}
Cw_diode diode vss {cwire_local*cscale}
Cw_drive drive vss {cwire_local*cscale}
.ends
