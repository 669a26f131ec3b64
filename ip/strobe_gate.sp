.subckt strobe_gate vdd vss ck en rst_n ck_out
* SYNCHRONISER
* The second flop is set rather than reset, so its QN output (en2) is low while rst_n is low.
* Both flops are clocked on ck_n, so en2 settles close to the start of the master's open phase. At
* ss their clock-to-QN is about half a period, and clocked on ck they put en2 on the master's
* closing edge.
Xsync1 vss vdd ck_n en rst_n vdd en1_n DFFASRHQNx1_ASAP7_75t_R
Xsync2 vss vdd ck_n en1_n vdd rst_n en2 DFFASRHQNx1_ASAP7_75t_R

* RESET HOLD
* hold clears the gate 1.1 to 1.8 ns after rst_n falls and lets go within 10 ps of rst_n rising. A
* running clock stops through the latches within one cycle, long before hold, so hold never cuts a
* pulse, and a stuck or malformed clock is stopped all the same.
Rhold rst_n rst_rc {100k*rscale} $ with Chold 2 ns, so hold trails rst_n by over 1 ns even at ff
Chold rst_rc vss {20f*cscale} $ as Rhold
Np01 reset rst_n vdd vdd pmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ 1 fin: static, drives one gate
Nn01 reset rst_n vss vss nmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ as Np01
* Chold is recharged at once when rst_n rises, so that a reset soon after a release still waits
* the full delay.
Np02 rst_rc reset vdd vdd pmos_lvt l=21n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ 2 fins: recharges 23 fF in about 0.3 ns at ss (20 uA a fin, gmid_ss)
Np03 hold_pu rst_n vdd vdd pmos_lvt l=21n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ 2 fins: two in series, static
Np04 hold rst_rc hold_pu vdd pmos_lvt l=21n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ as Np03
Nn02 hold rst_n vss vss nmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ 1 fin: static, drives two gates
Nn03 hold rst_rc vss vss nmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ as Nn02

* MASTER LATCH
* Transparent while ck is high. en2 moves at any time when rst_n falls, and a change that reaches
* this stage before it closes still settles gate ahead of the next ck rise. An edge right at the
* closing can resolve late, as in any synchroniser.
Np05 ck_n ck vdd vdd pmos_lvt l=21n nfin=3 asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)} $ 3 fins: drives both flop clocks and four latch gates
Nn04 ck_n ck vss vss nmos_lvt l=21n nfin=3 asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)} $ as Np05
Np06 master_pu en2 vdd vdd pmos_lvt l=21n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ 2 fins: two in series pass en2 on to master in about 45 ps at ss with doubled wires
Np07 master_n ck_n master_pu vdd pmos_lvt l=21n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ as Np06
Nn05 master_n ck master_pd vss nmos_lvt l=21n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ as Np06
Nn06 master_pd en2 vss vss nmos_lvt l=21n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ as Np06
Np08 master master_n vdd vdd pmos_lvt l=21n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ 2 fins: master rising only drives the 2-fin nmos pair of the gating latch
Nn07 master master_n vss vss nmos_lvt l=21n nfin=3 asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)} $ 3 fins: drives the 3-fin pmos pair of the gating latch
Np09 master_kpu master vdd vdd pmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ 1 fin: keeper, never fights the input stage
Np10 master_n ck master_kpu vdd pmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ as Np09
Nn08 master_n ck_n master_kpd vss nmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ as Np09
Nn09 master_kpd master vss vss nmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ as Np09

* GATING LATCH
* Transparent while ck is low, so gate only moves while the AND below is blocked by ck.
Np11 latch_pu master vdd vdd pmos_lvt l=21n nfin=3 asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)} $ 3 fins: latch rising is the disable edge, which a late en2 leaves least time
Np12 latch ck latch_pu vdd pmos_lvt l=21n nfin=3 asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)} $ as Np11
Nn10 latch ck_n latch_pd vss nmos_lvt l=21n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ 2 fins: latch falling follows a synchronous en2 that settled half a cycle ahead
Nn11 latch_pd master vss vss nmos_lvt l=21n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ as Nn10
Np13 keep_pu gate vdd vdd pmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ 1 fin: keeper, never fights the input stage
Np14 latch ck_n keep_pu vdd pmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ as Np13
Nn12 latch ck keep_pd vss nmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ as Np13
Nn13 keep_pd gate vss vss nmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ as Np13
Np15 gate_pu hold vdd vdd pmos_lvt l=21n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ 2 fins: two in series, gate rises 20 ps before ck at ss with doubled wires
Np16 gate latch gate_pu vdd pmos_lvt l=21n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ as Np15
Nn14 gate latch vss vss nmos_lvt l=21n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ 2 fins: gate falls into 7 fins in 15 ps at ss with doubled wires
Nn15 gate hold vss vss nmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ 1 fin: hold is static

* CLOCK AND
Np17 gated_n ck vdd vdd pmos_lvt l=21n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ 2 fins: ck falling sets the end of every output pulse
Np18 gated_n gate vdd vdd pmos_lvt l=21n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ as Np17
Nn16 gated_n ck gated_pd vss nmos_lvt l=21n nfin=3 asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)} $ 3 fins: two in series match the 2-fin pmos, keeps the duty
Nn17 gated_pd gate vss vss nmos_lvt l=21n nfin=3 asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)} $ as Nn16

* OUTPUT BUFFER
Np19 drive1 gated_n vdd vdd pmos_lvt l=21n nfin=6 asej={ajn(6)} adej={ajn(6)} psej={pjn(6)} pdej={pjn(6)} $ 6 fins: fan-out 4 into the next stage
Nn18 drive1 gated_n vss vss nmos_lvt l=21n nfin=5 asej={ajn(5)} adej={ajn(5)} psej={pjn(5)} pdej={pjn(5)} $ as Np19
Np20 drive2 drive1 vdd vdd pmos_lvt l=21n nfin=23 asej={ajn(23)} adej={ajn(23)} psej={pjn(23)} pdej={pjn(23)} $ 23 fins: fan-out 4 into the last stage
Nn19 drive2 drive1 vss vss nmos_lvt l=21n nfin=20 asej={ajn(20)} adej={ajn(20)} psej={pjn(20)} pdej={pjn(20)} $ as Np20
Np21 ck_out drive2 vdd vdd pmos_lvt l=21n nfin=92 asej={ajn(92)} adej={ajn(92)} psej={pjn(92)} pdej={pjn(92)} $ 92 fins: with the nmos keeps the output duty within 0.3% of ck at every corner (own runs)
Nn20 ck_out drive2 vss vss nmos_lvt l=21n nfin=80 asej={ajn(80)} adej={ajn(80)} psej={pjn(80)} pdej={pjn(80)} $ 80 fins: 60 fF in under 30 ps at ss, fan-out 8 (28 uA a fin, gmid_ss)

* WIRES
Cw_en1_n en1_n vss {cwire_local*cscale}
Cw_en2 en2 vss {cwire_local*cscale}
Cw_rst_rc rst_rc vss {cwire_local*cscale}
Cw_reset reset vss {cwire_local*cscale}
Cw_hold_pu hold_pu vss {cwire_local*cscale}
Cw_hold hold vss {cwire_local*cscale}
Cw_ck_n ck_n vss {cwire_local*cscale}
Cw_master_pu master_pu vss {cwire_local*cscale}
Cw_master_n master_n vss {cwire_local*cscale}
Cw_master_pd master_pd vss {cwire_local*cscale}
Cw_master master vss {cwire_local*cscale}
Cw_master_kpu master_kpu vss {cwire_local*cscale}
Cw_master_kpd master_kpd vss {cwire_local*cscale}
Cw_latch_pu latch_pu vss {cwire_local*cscale}
Cw_latch latch vss {cwire_local*cscale}
Cw_latch_pd latch_pd vss {cwire_local*cscale}
Cw_keep_pu keep_pu vss {cwire_local*cscale}
Cw_gate gate vss {cwire_local*cscale}
Cw_keep_pd keep_pd vss {cwire_local*cscale}
Cw_gate_pu gate_pu vss {cwire_local*cscale}
Cw_gated_n gated_n vss {cwire_local*cscale}
Cw_gated_pd gated_pd vss {cwire_local*cscale}
Cw_drive1 drive1 vss {cwire_local*cscale}
Cw_drive2 drive2 vss {cwire_local*cscale}
.ends
