.subckt strobe_pfd vdd vss ref div up upb dn dnb
.param dvt_up_eval={agauss(0,sigma_vt,1)}
.param dvt_up_gate={agauss(0,sigma_vt,1)}
.param dvt_up_clear={agauss(0,sigma_vt,1)}
.param dvt_up_hold={agauss(0,sigma_vt,1)}
.param dvt_up_early_p={agauss(0,sigma_vt,1)}
.param dvt_up_early_n={agauss(0,sigma_vt,1)}
.param dvt_up_bar_p={agauss(0,sigma_vt,1)}
.param dvt_up_bar_n={agauss(0,sigma_vt,1)}
.param dvt_up_mid_p={agauss(0,sigma_vt,1)}
.param dvt_up_mid_n={agauss(0,sigma_vt,1)}
.param dvt_up_out_p={agauss(0,sigma_vt,1)}
.param dvt_up_out_n={agauss(0,sigma_vt,1)}
.param dvt_dn_eval={agauss(0,sigma_vt,1)}
.param dvt_dn_gate={agauss(0,sigma_vt,1)}
.param dvt_dn_clear={agauss(0,sigma_vt,1)}
.param dvt_dn_hold={agauss(0,sigma_vt,1)}
.param dvt_dn_early_p={agauss(0,sigma_vt,1)}
.param dvt_dn_early_n={agauss(0,sigma_vt,1)}
.param dvt_dn_bar_p={agauss(0,sigma_vt,1)}
.param dvt_dn_bar_n={agauss(0,sigma_vt,1)}
.param dvt_dn_mid_p={agauss(0,sigma_vt,1)}
.param dvt_dn_mid_n={agauss(0,sigma_vt,1)}
.param dvt_dn_out_p={agauss(0,sigma_vt,1)}
.param dvt_dn_out_n={agauss(0,sigma_vt,1)}

* UP FLOP
* Once up is set, Nup_latch holds up_second low through Nup_gate whatever ref does, until the
* reset clears up_first, and the keeper is off. Both take their gates from up, not up_early, to
* keep the reset path's load as it was.
Nup_charge_gate up_charge reset vdd vdd pmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ precharge only, blocked while reset is high so a late reset never fights it
Nup_charge up_first ref up_charge vdd pmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ ref-gated device next to up_first, so ref high isolates the node
Nup_clear up_first reset vss vss nmos_lvt l=21n nfin=8 delvtrand={mismatch*dvt_up_clear} asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)} $ 8 fins: clears up_first while reset is still ramping
Nup_hold up_second up_first vdd vdd pmos_lvt l=21n nfin=12 delvtrand={mismatch*dvt_up_hold} asej={ajn(12)} adej={ajn(12)} psej={pjn(12)} pdej={pjn(12)} $ 12 fins: lifts up_second quickly, ends the pulse
Nup_eval up_second ref up_series vss nmos_lvt l=21n nfin=4 delvtrand={mismatch*dvt_up_eval} asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} $ stacked pull-down, 4 fins keep the load on ref small
Nup_gate up_series up_first vss vss nmos_lvt l=21n nfin=4 delvtrand={mismatch*dvt_up_gate} asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} $ as the eval device
Nup_keep up_second up vdd vdd pmos_lvt l=252n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ holds up_second high while idle and is off while up is high; long, so the eval stack wins in the few ps before up rises
Nup_latch up_second up up_series vss nmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ holds up_second low through Nup_gate after ref falls, until the reset clears up_first; 1 fin, since nothing opposes it but leakage

* UP OUTPUTS
* up_second drives one inverter only. Its output feeds upb directly and up through a small
* inverter, so up follows upb by one light stage and both outputs see the same driver chain as dnb
* and dn.
Nup_early_p up_early up_second vdd vdd pmos_lvt l=21n nfin=12 delvtrand={mismatch*dvt_up_early_p} asej={ajn(12)} adej={ajn(12)} psej={pjn(12)} pdej={pjn(12)} $ drives upb's and up_mid's inverters, 56 fins
Nup_early_n up_early up_second vss vss nmos_lvt l=21n nfin=12 delvtrand={mismatch*dvt_up_early_n} asej={ajn(12)} adej={ajn(12)} psej={pjn(12)} pdej={pjn(12)} $ as the pmos
Nup_bar_p upb up_early vdd vdd pmos_lvt l=21n nfin=16 delvtrand={mismatch*dvt_up_bar_p} asej={ajn(16)} adej={ajn(16)} psej={pjn(16)} pdej={pjn(16)} $ 2 fF of wire, the 8-fin on switch and the reset gate
Nup_bar_n upb up_early vss vss nmos_lvt l=21n nfin=16 delvtrand={mismatch*dvt_up_bar_n} asej={ajn(16)} adej={ajn(16)} psej={pjn(16)} pdej={pjn(16)} $ as the pmos
Nup_mid_p up_mid up_early vdd vdd pmos_lvt l=21n nfin=12 delvtrand={mismatch*dvt_up_mid_p} asej={ajn(12)} adej={ajn(12)} psej={pjn(12)} pdej={pjn(12)} $ fanout of two into up's inverter, so up trails upb by only 3 to 7 ps
Nup_mid_n up_mid up_early vss vss nmos_lvt l=21n nfin=12 delvtrand={mismatch*dvt_up_mid_n} asej={ajn(12)} adej={ajn(12)} psej={pjn(12)} pdej={pjn(12)} $ as the pmos
Nup_out_p up up_mid vdd vdd pmos_lvt l=21n nfin=28 delvtrand={mismatch*dvt_up_out_p} asej={ajn(28)} adej={ajn(28)} psej={pjn(28)} pdej={pjn(28)} $ 2 fF of wire and the 8-fin off switch; the pmos is wider so up rises as fast as upb falls
Nup_out_n up up_mid vss vss nmos_lvt l=21n nfin=16 delvtrand={mismatch*dvt_up_out_n} asej={ajn(16)} adej={ajn(16)} psej={pjn(16)} pdej={pjn(16)} $ as upb's nmos

* DOWN FLOP
Ndn_charge_gate dn_charge reset vdd vdd pmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ mirror of the up flop
Ndn_charge dn_first div dn_charge vdd pmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ mirror of the up flop
Ndn_clear dn_first reset vss vss nmos_lvt l=21n nfin=8 delvtrand={mismatch*dvt_dn_clear} asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)} $ mirror of the up flop
Ndn_hold dn_second dn_first vdd vdd pmos_lvt l=21n nfin=12 delvtrand={mismatch*dvt_dn_hold} asej={ajn(12)} adej={ajn(12)} psej={pjn(12)} pdej={pjn(12)} $ mirror of the up flop
Ndn_eval dn_second div dn_series vss nmos_lvt l=21n nfin=4 delvtrand={mismatch*dvt_dn_eval} asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} $ mirror of the up flop
Ndn_gate dn_series dn_first vss vss nmos_lvt l=21n nfin=4 delvtrand={mismatch*dvt_dn_gate} asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} $ mirror of the up flop
Ndn_keep dn_second dn vdd vdd pmos_lvt l=252n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ mirror of the up flop
Ndn_latch dn_second dn dn_series vss nmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ mirror of the up flop

* DOWN OUTPUTS
* The same chain as the up side, with dnb in upb's place and dn in up's. The pump's down switches
* have 4 fins against the up switches' 8, so dn and dnb each carry 4 more fins of gate.
Ndn_early_p dn_early dn_second vdd vdd pmos_lvt l=21n nfin=12 delvtrand={mismatch*dvt_dn_early_p} asej={ajn(12)} adej={ajn(12)} psej={pjn(12)} pdej={pjn(12)} $ mirror of the up side
Ndn_early_n dn_early dn_second vss vss nmos_lvt l=21n nfin=12 delvtrand={mismatch*dvt_dn_early_n} asej={ajn(12)} adej={ajn(12)} psej={pjn(12)} pdej={pjn(12)} $ mirror of the up side
Ndn_bar_p dnb dn_early vdd vdd pmos_lvt l=21n nfin=16 delvtrand={mismatch*dvt_dn_bar_p} asej={ajn(16)} adej={ajn(16)} psej={pjn(16)} pdej={pjn(16)} $ mirror of the up side
Ndn_bar_n dnb dn_early vss vss nmos_lvt l=21n nfin=16 delvtrand={mismatch*dvt_dn_bar_n} asej={ajn(16)} adej={ajn(16)} psej={pjn(16)} pdej={pjn(16)} $ mirror of the up side
Ndn_mid_p dn_mid dn_early vdd vdd pmos_lvt l=21n nfin=12 delvtrand={mismatch*dvt_dn_mid_p} asej={ajn(12)} adej={ajn(12)} psej={pjn(12)} pdej={pjn(12)} $ mirror of the up side
Ndn_mid_n dn_mid dn_early vss vss nmos_lvt l=21n nfin=12 delvtrand={mismatch*dvt_dn_mid_n} asej={ajn(12)} adej={ajn(12)} psej={pjn(12)} pdej={pjn(12)} $ mirror of the up side
Ndn_out_p dn dn_mid vdd vdd pmos_lvt l=21n nfin=28 delvtrand={mismatch*dvt_dn_out_p} asej={ajn(28)} adej={ajn(28)} psej={pjn(28)} pdej={pjn(28)} $ mirror of the up side
Ndn_out_n dn dn_mid vss vss nmos_lvt l=21n nfin=16 delvtrand={mismatch*dvt_dn_out_n} asej={ajn(16)} adej={ajn(16)} psej={pjn(16)} pdej={pjn(16)} $ mirror of the up side
Ndn_load vss dn vss vss nmos_slvt l=21n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} $ gate load only, makes up the fins the down switch lacks
Ndnb_load vss dnb vss vss nmos_slvt l=21n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} $ as above

* RESET
* The reset is taken from upb and dnb, after their drivers and wire loads, so it cannot begin
* before they have swung. up and dn trail them by one light stage. Every output stays beyond 95%
* of the supply for 9.9 ps or more at every corner, with doubled wire loads as well.
Nreset_up_a reset_mid_a upb vdd vdd pmos_lvt l=21n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} $ two series paths in opposite order, so the pulse does not depend on which edge came first
Nreset_dn_a reset dnb reset_mid_a vdd pmos_lvt l=21n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} $ 4 fins a path; 8 shortened the pulse by 1 ps at ff and left 8 ps of spare there
Nreset_dn_b reset_mid_b dnb vdd vdd pmos_lvt l=21n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} $ as path a, order swapped
Nreset_up_b reset upb reset_mid_b vdd pmos_lvt l=21n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} $ as path a, order swapped
Nreset_up_n reset upb vss vss nmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ release only, one fin is enough
Nreset_dn_n reset dnb vss vss nmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ as above

* WIRES
Cw_up_charge up_charge vss {cwire_local*cscale}
Cw_up_first up_first vss {cwire_local*cscale}
Cw_up_second up_second vss {cwire_local*cscale}
Cw_up_series up_series vss {cwire_local*cscale}
Cw_up_early up_early vss {cwire_local*cscale}
Cw_up_mid up_mid vss {cwire_local*cscale}
Cw_dn_charge dn_charge vss {cwire_local*cscale}
Cw_dn_first dn_first vss {cwire_local*cscale}
Cw_dn_second dn_second vss {cwire_local*cscale}
Cw_dn_series dn_series vss {cwire_local*cscale}
Cw_dn_early dn_early vss {cwire_local*cscale}
Cw_dn_mid dn_mid vss {cwire_local*cscale}
Cw_reset reset vss {cwire_local*cscale}
Cw_reset_mid_a reset_mid_a vss {cwire_local*cscale}
Cw_reset_mid_b reset_mid_b vss {cwire_local*cscale}
.ends
