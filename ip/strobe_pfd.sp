.subckt strobe_pfd vdd vss ref div up upb dn dnb
.param dvt_up_eval={agauss(0,sigma_vt,1)}
.param dvt_up_gate={agauss(0,sigma_vt,1)}
.param dvt_up_clear={agauss(0,sigma_vt,1)}
.param dvt_up_hold={agauss(0,sigma_vt,1)}
.param dvt_up_early_p={agauss(0,sigma_vt,1)}
.param dvt_up_early_n={agauss(0,sigma_vt,1)}
.param dvt_up_out_p={agauss(0,sigma_vt,1)}
.param dvt_up_out_n={agauss(0,sigma_vt,1)}
.param dvt_up_bar_p={agauss(0,sigma_vt,1)}
.param dvt_up_bar_n={agauss(0,sigma_vt,1)}
.param dvt_dn_eval={agauss(0,sigma_vt,1)}
.param dvt_dn_gate={agauss(0,sigma_vt,1)}
.param dvt_dn_clear={agauss(0,sigma_vt,1)}
.param dvt_dn_hold={agauss(0,sigma_vt,1)}
.param dvt_dn_early_p={agauss(0,sigma_vt,1)}
.param dvt_dn_early_n={agauss(0,sigma_vt,1)}
.param dvt_dn_out_p={agauss(0,sigma_vt,1)}
.param dvt_dn_out_n={agauss(0,sigma_vt,1)}
.param dvt_dn_bar_p={agauss(0,sigma_vt,1)}
.param dvt_dn_bar_n={agauss(0,sigma_vt,1)}

* UP FLOP
Nup_charge_gate up_charge reset vdd vdd pmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ precharge only, blocked while reset is high so a late reset never fights it
Nup_charge up_first ref up_charge vdd pmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ ref-gated device next to up_first, so ref high isolates the node
Nup_clear up_first reset vss vss nmos_lvt l=21n nfin=8 delvtrand={mismatch*dvt_up_clear} asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)} $ 8 fins: clears up_first while reset is still ramping
Nup_hold up_second up_first vdd vdd pmos_lvt l=21n nfin=12 delvtrand={mismatch*dvt_up_hold} asej={ajn(12)} adej={ajn(12)} psej={pjn(12)} pdej={pjn(12)} $ 12 fins: lifts up_second quickly, ends the reset pulse
Nup_eval up_second ref up_series vss nmos_lvt l=21n nfin=4 delvtrand={mismatch*dvt_up_eval} asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} $ stacked pull-down sized with the hold device, ref to up_second 9 ps at tt
Nup_gate up_series up_first vss vss nmos_lvt l=21n nfin=4 delvtrand={mismatch*dvt_up_gate} asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} $ as the eval device
Nup_leak up_second reset_bias vdd vdd pmos_slvt l=252n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ 30 to 140 nA: fixes the idle level of up_second, 70 mV droop at ss over a 1.25 ns hold
Nup_early_p up_early up_second vdd vdd pmos_lvt l=21n nfin=8 delvtrand={mismatch*dvt_up_early_p} asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)} $ first stage of the upb path
Nup_early_n up_early up_second vss vss nmos_lvt l=21n nfin=8 delvtrand={mismatch*dvt_up_early_n} asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)} $ as the pmos
Nup_out_p up up_second vdd vdd pmos_lvt l=21n nfin=8 delvtrand={mismatch*dvt_up_out_p} asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)} $ drives the 8-fin off switch and 2 fF of wire
Nup_out_n up up_second vss vss nmos_lvt l=21n nfin=8 delvtrand={mismatch*dvt_up_out_n} asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)} $ as the pmos
Nup_bar_p upb up_early vdd vdd pmos_lvt l=21n nfin=10 delvtrand={mismatch*dvt_up_bar_p} asej={ajn(10)} adej={ajn(10)} psej={pjn(10)} pdej={pjn(10)} $ two stages from up_second, one more than up
Nup_bar_n upb up_early vss vss nmos_lvt l=21n nfin=10 delvtrand={mismatch*dvt_up_bar_n} asej={ajn(10)} adej={ajn(10)} psej={pjn(10)} pdej={pjn(10)} $ as the pmos

* DOWN FLOP
* The pump starts its up charge on up and ends it on upb, but starts its down charge on dnb and
* ends it on dn. So dnb takes two stages and dn three, and both sides gain the same stage delay;
* with dn one stage and dnb two, the up side got 5 ps more than the down side.
Ndn_charge_gate dn_charge reset vdd vdd pmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ mirror of the up flop
Ndn_charge dn_first div dn_charge vdd pmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ mirror of the up flop
Ndn_clear dn_first reset vss vss nmos_lvt l=21n nfin=8 delvtrand={mismatch*dvt_dn_clear} asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)} $ mirror of the up flop
Ndn_hold dn_second dn_first vdd vdd pmos_lvt l=21n nfin=12 delvtrand={mismatch*dvt_dn_hold} asej={ajn(12)} adej={ajn(12)} psej={pjn(12)} pdej={pjn(12)} $ mirror of the up flop
Ndn_eval dn_second div dn_series vss nmos_lvt l=21n nfin=4 delvtrand={mismatch*dvt_dn_eval} asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} $ mirror of the up flop
Ndn_gate dn_series dn_first vss vss nmos_lvt l=21n nfin=4 delvtrand={mismatch*dvt_dn_gate} asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} $ mirror of the up flop
Ndn_leak dn_second reset_bias vdd vdd pmos_slvt l=252n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ mirror of the up flop
Ndn_early_p dn_early dn_second vdd vdd pmos_lvt l=21n nfin=16 delvtrand={mismatch*dvt_dn_early_p} asej={ajn(16)} adej={ajn(16)} psej={pjn(16)} pdej={pjn(16)} $ as wide as up_second's two inverters, so both second stages carry the same load
Ndn_early_n dn_early dn_second vss vss nmos_lvt l=21n nfin=16 delvtrand={mismatch*dvt_dn_early_n} asej={ajn(16)} adej={ajn(16)} psej={pjn(16)} pdej={pjn(16)} $ as the pmos
Ndn_out_p dn dnb vdd vdd pmos_lvt l=21n nfin=6 delvtrand={mismatch*dvt_dn_out_p} asej={ajn(6)} adej={ajn(6)} psej={pjn(6)} pdej={pjn(6)} $ dn is three stages from dn_second, one more than dnb
Ndn_out_n dn dnb vss vss nmos_lvt l=21n nfin=6 delvtrand={mismatch*dvt_dn_out_n} asej={ajn(6)} adej={ajn(6)} psej={pjn(6)} pdej={pjn(6)} $ as the pmos
Ndn_bar_p dnb dn_early vdd vdd pmos_lvt l=21n nfin=10 delvtrand={mismatch*dvt_dn_bar_p} asej={ajn(10)} adej={ajn(10)} psej={pjn(10)} pdej={pjn(10)} $ dnb is two stages from dn_second, like upb
Ndn_bar_n dnb dn_early vss vss nmos_lvt l=21n nfin=10 delvtrand={mismatch*dvt_dn_bar_n} asej={ajn(10)} adej={ajn(10)} psej={pjn(10)} pdej={pjn(10)} $ as the pmos

* RESET
* The pull-up is no longer starved at any corner, so the pulse is as short as the gates allow
* while the pump switches still reach full swing: 18 ps at ss, 17 at tt and 15 at ff. Every
* static phase error term that scales with the pulse shrinks with it.
Nreset_starve reset_feed reset_bias vdd vdd pmos_slvt l=42n nfin=32 asej={ajn(32)} adej={ajn(32)} psej={pjn(32)} pdej={pjn(32)} $ 32 x the bias stack current; the pulse is set by the gate delays (see below)
Nreset_up_a reset_mid_a up_second reset_feed vdd pmos_lvt l=21n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} $ two series paths in opposite order, so the pulse does not depend on which edge came first
Nreset_dn_a reset dn_second reset_mid_a vdd pmos_lvt l=21n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} $ 4 fins a path
Nreset_dn_b reset_mid_b dn_second reset_feed vdd pmos_lvt l=21n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} $ as path a, order swapped
Nreset_up_b reset up_second reset_mid_b vdd pmos_lvt l=21n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} $ as path a, order swapped
Nreset_fill_a reset_mid_a reset_bias vdd vdd pmos_slvt l=252n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ holds the middle node at vdd between edges; the pull-down of the idle side removes the charge it lends to reset
Nreset_fill_b reset_mid_b reset_bias vdd vdd pmos_slvt l=252n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ as above
Nreset_up_n reset up_second vss vss nmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ release only, one fin is enough
Nreset_dn_n reset dn_second vss vss nmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ as above

* RESET BIAS
Nbias_top reset_bias reset_bias vdd vdd pmos_slvt l=42n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ three diodes across vdd run near threshold: 0.26 uA at ff, 0.38 at tt, 0.62 at ss (own sweep)
Nbias_mid reset_bias_low reset_bias_low reset_bias vdd pmos_slvt l=42n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ second diode of the stack
Nbias_bottom reset_bias_low reset_bias_low vss vss nmos_rvt l=42n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ rvt at the bottom sets how strongly the current rises with temperature

* WIRES
Cw_up_charge up_charge vss {cwire_local*cscale}
Cw_up_first up_first vss {cwire_local*cscale}
Cw_up_second up_second vss {cwire_local*cscale}
Cw_up_series up_series vss {cwire_local*cscale}
Cw_up_early up_early vss {cwire_local*cscale}
Cw_dn_charge dn_charge vss {cwire_local*cscale}
Cw_dn_first dn_first vss {cwire_local*cscale}
Cw_dn_second dn_second vss {cwire_local*cscale}
Cw_dn_series dn_series vss {cwire_local*cscale}
Cw_dn_early dn_early vss {cwire_local*cscale}
Cw_reset reset vss {cwire_local*cscale}
Cw_reset_feed reset_feed vss {cwire_local*cscale}
Cw_reset_mid_a reset_mid_a vss {cwire_local*cscale}
Cw_reset_mid_b reset_mid_b vss {cwire_local*cscale}
Cw_reset_bias reset_bias vss {cwire_local*cscale}
Cw_reset_bias_low reset_bias_low vss {cwire_local*cscale}
.ends
