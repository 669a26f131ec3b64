.subckt strobe_filter vdd vss vctrl vmid hold ibias
.param dvt_pair_f={agauss(0,sigma_vt,1)} dvt_pair_m={agauss(0,sigma_vt,1)}
.param dvt_load_f={agauss(0,sigma_vt,1)} dvt_load_g={agauss(0,sigma_vt,1)}

* LOOP FILTER
Rzero vctrl inner {1.5k*rscale}
C1 inner vss {160p*cscale}
C2 vctrl vss {5.33p*cscale}

* HOLD SWITCHES
* The hold switch is rvt at twice minimum length because in lock it stands off VCTRL from the
* follower output, which the sink holds at 0 V. Its leakage is the filter's leakage.
Ninvn hold_n hold vss vss nmos_lvt l=21n nfin=8 asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)} $ drives the 960 fins of switch PMOS gates
Ninvp hold_n hold vdd vdd pmos_lvt l=21n nfin=8 asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)} $ as Ninvn
Nholdn follow hold vctrl vss nmos_rvt l=42n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} $ helps only near 0 V early in precharge
Nholdp follow hold_n vctrl vdd pmos_rvt l=42n nfin=480 asej={ajn(480)} adej={ajn(480)} psej={pjn(480)} pdej={pjn(480)} $ 87 ohm at VSG 0.43 V (ss); at 42n it leaks 14 pA/fin against 34 for 21n at the same resistance
Nshortn vctrl hold inner vss nmos_lvt l=21n nfin=32 asej={ajn(32)} adej={ajn(32)} psej={pjn(32)} pdej={pjn(32)} $ no standing voltage across it in lock, so lvt costs no leakage
Nshortp vctrl hold_n inner vdd pmos_slvt l=21n nfin=480 asej={ajn(480)} adej={ajn(480)} psej={pjn(480)} pdej={pjn(480)} $ 33 ohm at VSG 0.43 V (ss) across the 1.73k resistor

* VMID FOLLOWER
* Enabled by hold only. Its sink stays on, so in lock it parks the follower output at 0 V.
Ntail tail ibias enable vss nmos_lvt l=42n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ 10 uA from the bias line
Nenable enable hold vss vss nmos_lvt l=21n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} $ under 10 mV drop at 10 uA
Npairf diode follow tail vss nmos_slvt l=42n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} delvtrand={mismatch*dvt_pair_f} $ 1.25 uA/fin, gm/ID 22 (gmid_tt)
Npairm drive vmid tail vss nmos_slvt l=42n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} delvtrand={mismatch*dvt_pair_m} $ as Npairf
Nloadf diode diode vdd vdd pmos_slvt l=42n nfin=10 asej={ajn(10)} adej={ajn(10)} psej={pjn(10)} pdej={pjn(10)} delvtrand={mismatch*dvt_load_f} $ 0.5 uA/fin, VSG near 0.2 V keeps the pair out of triode (gmid_tt)
Nloadg drive diode vdd vdd pmos_slvt l=42n nfin=10 asej={ajn(10)} adej={ajn(10)} psej={pjn(10)} pdej={pjn(10)} delvtrand={mismatch*dvt_load_g} $ as Nloadf
Npass follow drive vdd vdd pmos_rvt l=21n nfin=400 asej={ajn(400)} adej={ajn(400)} psej={pjn(400)} pdej={pjn(400)} $ rvt keeps its gate 0.2 V below vdd at 40 uA; charges the 184 pF of C1 with up to 1.2 mA at ss
Nsink follow ibias vss vss nmos_lvt l=42n nfin=8 asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)} $ 40 uA, which also pulls VCTRL down when it is parked from above, as fast as 20 uA did on half the capacitance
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
