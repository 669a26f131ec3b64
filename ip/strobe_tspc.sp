.subckt strobe_tspc vdd vss ck mod0 mod1 div
* FEEDBACK FLOP
* The first stage computes the next q0 as NOT((q1 + q2)(q1_n + mod1)(q3_n + q1_n mod0_n)). With
* the shift flops below this counts 5 + mod0 + 2 mod1 states, and every other state falls into that
* cycle within five clocks.
Np01 pull_a q1 vdd vdd pmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ 1 fin: pull-up has the whole low phase, 83 ps at 6 GHz (30 uA a fin, gmid_tt)
Np02 pull_top q2 pull_a vdd pmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ as Np01
Np03 pull_b mod1 vdd vdd pmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ static select, as Np01
Np04 pull_top q1_n pull_b vdd pmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ as Np01
Np05 pull_c q1_n vdd vdd pmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ as Np01
Np06 pull_c mod0_n vdd vdd pmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ static select, as Np01
Np07 pull_top q3_n pull_c vdd pmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ latest input next to the clock device
Np08 sample0 ck pull_top vdd pmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ 1 fin: three in series, still past 8.5 GHz at ss (own runs)
Nn01 sample0 q3_n sink_a vss nmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ 1 fin: four in series discharge within one ck period (37 uA a fin, gmid_tt)
Nn02 sample0 q1_n sink_c vss nmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ as Nn01
Nn03 sink_c mod0_n sink_a vss nmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ static select, as Nn01
Nn04 sink_a q1 sink_b vss nmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ as Nn01
Nn05 sink_a q2 sink_b vss nmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ as Nn01
Nn06 sink_b q1_n vss vss nmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ as Nn01
Nn07 sink_b mod1 vss vss nmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ static select, as Nn01
Np09 eval0 ck vdd vdd pmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ precharge, half a period to charge 0.3 fF
Nn08 eval0 sample0 eval0_s vss nmos_lvt l=21n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ 2 fins: eval0 falls before the output stage dips q0 far
Nn09 eval0_s ck vss vss nmos_lvt l=21n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ as Nn08
* The clock device of each output stage sits next to the output. The other order lets a high output
* share charge with the stack node for the whole low phase, which costs it about 0.2 V.
Np10 q0 eval0 vdd vdd pmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ 1 fin: q0 drives two gates
Nn10 q0 ck q0_s vss nmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ as Np10
Nn11 q0_s eval0 vss vss nmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ as Np10

* SHIFT FLOP 1
Np1a sample1_s q0 vdd vdd pmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ 1 fin: the smallest, still above 12 GHz at tt (own runs)
Np1b sample1 ck sample1_s vdd pmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ as Np1a
Nn1a sample1 q0 vss vss nmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ as Np1a
Np1c eval1 ck vdd vdd pmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ precharge, as Np09
Nn1b eval1 sample1 eval1_s vss nmos_lvt l=21n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ as Nn08
Nn1c eval1_s ck vss vss nmos_lvt l=21n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ as Nn08
Np1d q1 eval1 vdd vdd pmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ 1 fin: q1 drives four gates and its inverter
Nn1d q1 ck q1_s vss nmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ as Np1d
Nn1e q1_s eval1 vss vss nmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ as Np1d

* SHIFT FLOP 2
Np2a sample2_s q1 vdd vdd pmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ 1 fin: the smallest, still above 12 GHz at tt
Np2b sample2 ck sample2_s vdd pmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ as Np2a
Nn2a sample2 q1 vss vss nmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ as Np2a
Np2c eval2 ck vdd vdd pmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ precharge, as Np09
Nn2b eval2 sample2 eval2_s vss nmos_lvt l=21n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} $ 4 fins: eval2 falls before q2 dips, so div stays within 3% of its rail
Nn2c eval2_s ck vss vss nmos_lvt l=21n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} $ as Nn2b
Np2d q2 eval2 vdd vdd pmos_lvt l=21n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ 2 fins: q2 also drives the 12-fin output inverter
Nn2d q2 ck q2_s vss nmos_lvt l=21n nfin=3 asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)} $ 3 fins: div rises as q2 falls
Nn2e q2_s eval2 vss vss nmos_lvt l=21n nfin=3 asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)} $ as Nn2d

* SHIFT FLOP 3
Np3a sample3_s q2 vdd vdd pmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ 1 fin: the smallest, still above 12 GHz at tt
Np3b sample3 ck sample3_s vdd pmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ as Np3a
Nn3a sample3 q2 vss vss nmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ as Np3a
Np3c eval3 ck vdd vdd pmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ precharge, as Np09
Nn3b eval3 sample3 eval3_s vss nmos_lvt l=21n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ as Nn08
Nn3c eval3_s ck vss vss nmos_lvt l=21n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ as Nn08
Np3d q3 eval3 vdd vdd pmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ 1 fin: q3 drives only its inverter
Nn3d q3 ck q3_s vss nmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ as Np3d
Nn3e q3_s eval3 vss vss nmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ as Np3d

* INVERTED TAPS
Np41 q1_n q1 vdd vdd pmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ 1 fin: four gates of the feedback stage
Nn41 q1_n q1 vss vss nmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ as Np41
Np42 q3_n q3 vdd vdd pmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ 1 fin: two gates of the feedback stage
Nn42 q3_n q3 vss vss nmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ as Np42
Np43 mod0_n mod0 vdd vdd pmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ static
Nn43 mod0_n mod0 vss vss nmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ static

* OUTPUT
Np44 div q2 vdd vdd pmos_lvt l=21n nfin=8 asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)} $ 8 fins: div rises in under 30 ps at ss into 4 fF of detector and wire (own runs)
Nn44 div q2 vss vss nmos_lvt l=21n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} $ 4 fins: the detector uses only the rising edge

* LEAKERS
* An off slvt device pulls each node that floats while ck is low (the outputs, and sample0 when
* neither of its networks conducts) towards 0, so that the operating point with ck low has a single
* logic state. Each leaks 80 pA at ff to 10 nA at ss, which moves a node by under 30 mV in 1 ns.
Nleak_s0 sample0 vss vss vss nmos_slvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ 1 fin: ten times the leakage of the lvt pull-up it opposes
Nleak_q0 q0 vss vss vss nmos_slvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ as Nleak_s0
Nleak_q1 q1 vss vss vss nmos_slvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ as Nleak_s0
Nleak_q2 q2 vss vss vss nmos_slvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ as Nleak_s0
Nleak_q3 q3 vss vss vss nmos_slvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ as Nleak_s0

* WIRES
Cw_pull_a pull_a vss {cwire_local*cscale}
Cw_pull_b pull_b vss {cwire_local*cscale}
Cw_pull_c pull_c vss {cwire_local*cscale}
Cw_pull_top pull_top vss {cwire_local*cscale}
Cw_sink_a sink_a vss {cwire_local*cscale}
Cw_sink_b sink_b vss {cwire_local*cscale}
Cw_sink_c sink_c vss {cwire_local*cscale}
Cw_sample0 sample0 vss {cwire_local*cscale}
Cw_eval0 eval0 vss {cwire_local*cscale}
Cw_eval0_s eval0_s vss {cwire_local*cscale}
Cw_q0 q0 vss {cwire_local*cscale}
Cw_q0_s q0_s vss {cwire_local*cscale}
Cw_sample1_s sample1_s vss {cwire_local*cscale}
Cw_sample1 sample1 vss {cwire_local*cscale}
Cw_eval1 eval1 vss {cwire_local*cscale}
Cw_eval1_s eval1_s vss {cwire_local*cscale}
Cw_q1 q1 vss {cwire_local*cscale}
Cw_q1_s q1_s vss {cwire_local*cscale}
Cw_sample2_s sample2_s vss {cwire_local*cscale}
Cw_sample2 sample2 vss {cwire_local*cscale}
Cw_eval2 eval2 vss {cwire_local*cscale}
Cw_eval2_s eval2_s vss {cwire_local*cscale}
Cw_q2 q2 vss {cwire_local*cscale}
Cw_q2_s q2_s vss {cwire_local*cscale}
Cw_sample3_s sample3_s vss {cwire_local*cscale}
Cw_sample3 sample3 vss {cwire_local*cscale}
Cw_eval3 eval3 vss {cwire_local*cscale}
Cw_eval3_s eval3_s vss {cwire_local*cscale}
Cw_q3 q3 vss {cwire_local*cscale}
Cw_q3_s q3_s vss {cwire_local*cscale}
Cw_q1_n q1_n vss {cwire_local*cscale}
Cw_q3_n q3_n vss {cwire_local*cscale}
Cw_mod0_n mod0_n vss {cwire_local*cscale}
.ends
