.subckt strobe_ilfd vdd vreg vss inj inj_en band0 band1 band2 code0 code1 code2 ilfd_out
* MISMATCH
.param dvt_nmain_out1p_dn={agauss(0,sigma_vt,1)}
.param dvt_nmain_out1p_up={agauss(0,sigma_vt,1)}
.param dvt_nmain_out1n_dn={agauss(0,sigma_vt,1)}
.param dvt_nmain_out1n_up={agauss(0,sigma_vt,1)}
.param dvt_nlatch_out1p_dn={agauss(0,sigma_vt,1)}
.param dvt_nlatch_out1p_up={agauss(0,sigma_vt,1)}
.param dvt_nlatch_out1n_dn={agauss(0,sigma_vt,1)}
.param dvt_nlatch_out1n_up={agauss(0,sigma_vt,1)}
.param dvt_ntail1={agauss(0,sigma_vt,1)}
.param dvt_nmain_out2p_dn={agauss(0,sigma_vt,1)}
.param dvt_nmain_out2p_up={agauss(0,sigma_vt,1)}
.param dvt_nmain_out2n_dn={agauss(0,sigma_vt,1)}
.param dvt_nmain_out2n_up={agauss(0,sigma_vt,1)}
.param dvt_nlatch_out2p_dn={agauss(0,sigma_vt,1)}
.param dvt_nlatch_out2p_up={agauss(0,sigma_vt,1)}
.param dvt_nlatch_out2n_dn={agauss(0,sigma_vt,1)}
.param dvt_nlatch_out2n_up={agauss(0,sigma_vt,1)}
.param dvt_ntail2={agauss(0,sigma_vt,1)}

* CORE
Nmain_out1p_dn out1p out2p tail1 vss nmos_slvt l=42n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} delvtrand={mismatch*dvt_nmain_out1p_dn} $ slvt at 42n as in the ring, so the core follows it over VREG; 4 fins, 65 uA at VGS 0.45 (gmid_tt)
Nmain_out1p_up out1p out2p vreg vreg pmos_slvt l=42n nfin=6 asej={ajn(6)} adej={ajn(6)} psej={pjn(6)} pdej={pjn(6)} delvtrand={mismatch*dvt_nmain_out1p_up} $ 1.5x the pull-down, from 10.4 against 16.2 uA a fin at |VGS| 0.45 (gmid_tt)
Nmain_out1n_dn out1n out2n tail1 vss nmos_slvt l=42n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} delvtrand={mismatch*dvt_nmain_out1n_dn} $ as Nmain_out1p_dn
Nmain_out1n_up out1n out2n vreg vreg pmos_slvt l=42n nfin=6 asej={ajn(6)} adej={ajn(6)} psej={pjn(6)} pdej={pjn(6)} delvtrand={mismatch*dvt_nmain_out1n_up} $ as Nmain_out1p_up
Nlatch_out1p_dn out1p out1n tail1 vss nmos_slvt l=42n nfin=3 asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)} delvtrand={mismatch*dvt_nlatch_out1p_dn} $ three quarters of the main pull-down; at half, with 4 fins up, one seed of 16 stopped the core under injection at the 4.0 GHz lock point and another held only 4% above it
Nlatch_out1p_up out1p out1n vreg vreg pmos_slvt l=42n nfin=5 asej={ajn(5)} adej={ajn(5)} psej={pjn(5)} pdej={pjn(5)} delvtrand={mismatch*dvt_nlatch_out1p_up} $ five sixths of the main pull-up; in common mode the latch is a diode load, which keeps the core out of its stopped state; at a third the core stopped
Nlatch_out1n_dn out1n out1p tail1 vss nmos_slvt l=42n nfin=3 asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)} delvtrand={mismatch*dvt_nlatch_out1n_dn} $ as Nlatch_out1p_dn
Nlatch_out1n_up out1n out1p vreg vreg pmos_slvt l=42n nfin=5 asej={ajn(5)} adej={ajn(5)} psej={pjn(5)} pdej={pjn(5)} delvtrand={mismatch*dvt_nlatch_out1n_up} $ as Nlatch_out1p_up
Ntail1 tail1 vreg vss vss nmos_lvt l=21n nfin=8 asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)} delvtrand={mismatch*dvt_ntail1} $ gate on VREG; at 4 fins the stage was starved and the core stopped under injection

Nmain_out2p_dn out2p out1n tail2 vss nmos_slvt l=42n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} delvtrand={mismatch*dvt_nmain_out2p_dn} $ as Nmain_out1p_dn
Nmain_out2p_up out2p out1n vreg vreg pmos_slvt l=42n nfin=6 asej={ajn(6)} adej={ajn(6)} psej={pjn(6)} pdej={pjn(6)} delvtrand={mismatch*dvt_nmain_out2p_up} $ as Nmain_out1p_up
Nmain_out2n_dn out2n out1p tail2 vss nmos_slvt l=42n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} delvtrand={mismatch*dvt_nmain_out2n_dn} $ as Nmain_out1p_dn
Nmain_out2n_up out2n out1p vreg vreg pmos_slvt l=42n nfin=6 asej={ajn(6)} adej={ajn(6)} psej={pjn(6)} pdej={pjn(6)} delvtrand={mismatch*dvt_nmain_out2n_up} $ as Nmain_out1p_up
Nlatch_out2p_dn out2p out2n tail2 vss nmos_slvt l=42n nfin=3 asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)} delvtrand={mismatch*dvt_nlatch_out2p_dn} $ as Nlatch_out1p_dn
Nlatch_out2p_up out2p out2n vreg vreg pmos_slvt l=42n nfin=5 asej={ajn(5)} adej={ajn(5)} psej={pjn(5)} pdej={pjn(5)} delvtrand={mismatch*dvt_nlatch_out2p_up} $ as Nlatch_out1p_up
Nlatch_out2n_dn out2n out2p tail2 vss nmos_slvt l=42n nfin=3 asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)} delvtrand={mismatch*dvt_nlatch_out2n_dn} $ as Nlatch_out1p_dn
Nlatch_out2n_up out2n out2p vreg vreg pmos_slvt l=42n nfin=5 asej={ajn(5)} adej={ajn(5)} psej={pjn(5)} pdej={pjn(5)} delvtrand={mismatch*dvt_nlatch_out2n_up} $ as Nlatch_out1p_up
Ntail2 tail2 vreg vss vss nmos_lvt l=21n nfin=8 asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)} delvtrand={mismatch*dvt_ntail2} $ as Ntail1, so both stages see the same source drop

* INJECTION ENABLE
* With inj_en low, inj_nand rests at vdd and inj_gate at vss, so neither the switch nor the tail
* capacitor injects and the core runs free. Calibration counts that free frequency to tell a
* pass-through from division.
Nenable_nand_dn nand_stack inj_en vss vss nmos_lvt l=21n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} $ static input at the foot of the stack
Ninj_nand_dn inj_nand inj nand_stack vss nmos_lvt l=21n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} $ clock input next to the output
Ninj_nand_up inj_nand inj vdd vdd pmos_lvt l=21n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} $ as Ninj_nand_dn
Nenable_nand_up inj_nand inj_en vdd vdd pmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ static, only holds inj_nand high while disabled
Ninj_drive_dn inj_gate inj_nand vss vss nmos_lvt l=21n nfin=6 asej={ajn(6)} adej={ajn(6)} psej={pjn(6)} pdej={pjn(6)} $ 6 fins; at 4 (5 up) the core locked one to one up to 3.17 GHz in (band 5, code 3, VMID, tt), 2% above the lower lock edge here, and the lower edge at ff rose 10%
Ninj_drive_up inj_gate inj_nand vdd vdd pmos_lvt l=21n nfin=8 asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)} $ 4:3 from 37 against 30 uA a fin at 0.7 V (gmid_tt), equal edges

* INJECTION
* Above the upper lock edge the core beats or divides by another ratio. It can still stop in a
* common-mode state (stage 1 high, stage 2 low), and the restorer then passes the ring clock
* through at the ring frequency instead of half of it.
* The switch is a PMOS whose gate falls to vss, so its overdrive is the core's high level, VREG,
* as for the core's own pull-ups. An NMOS switch driven to vdd had a fixed overdrive and grew
* stronger against the core as VREG fell, until it quenched the core. At ff its upper lock edge
* fell from 27% above twice the free-running frequency at VMID to 8% at VREG 0.376 V.
Ninject out1p inj_nand out1n vreg pmos_slvt l=21n nfin=5 asej={ajn(5)} adej={ajn(5)} psej={pjn(5)} pdej={pjn(5)} $ slvt as the core's pull-ups; 5 fins hold the upper edge 20 to 28% above twice the free-running frequency from VREG 0.35 to 0.55 V at ff, and 4 or 6 fins move it by under 3%
Cinject inj_gate tail1 {3f*cscale} $ the tail kick speeds the injected stage after each switch pulse; at 1.5 fF the upper lock edge at ff came down from 22% to 15% above twice the free-running frequency

* FIXED LOAD
* The lock range reaches about half the free-running frequency below and only 20 to 30% above it,
* so the channel is placed low in the range. Code 3, which calibration keeps when every code
* passes, runs 3% (band 0) to 5% (band 7) above half the ring frequency at VMID (tt).
Cfix_out1p out1p vss {1.11f*cscale} $ every other bank capacitor is 0.95 times its mid-scale fit, and this load makes up the rest of the shift, less 0.19 fF on every node for the mid-code load of the larger trim capacitors
Cfix_out1n out1n vss {1.11f*cscale} $ as Cfix_out1p
Cfix_out2p out2p vss {1.11f*cscale} $ as Cfix_out1p
Cfix_out2n out2n vss {1.81f*cscale} $ as Cfix_out1p plus 0.7 fF, the restorer input load on out2p

* BAND BANK
* Each pair 1 plate has its own switch to vdd, because the segment shares take their DC
* from these plates. Pair 2 needs only one switch between its plates.
Cband1_0p out1p plate1_0p {0.93f*cscale} $ band bit 0 unit, a scaled copy of the ring 45 fF step, fitted to half the ring frequency of each band at VMID (tt); 0.02 fF off each stage's pair for the mid-code load that its larger trim shares added
Nband1_0p plate1_0p band0 vdd vdd pmos_rvt l=21n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ Ron*C 4.1 ps at 8.2 kohm a fin; rvt, since open with its plate 0.2 V above vdd it leaks 18 nA against 150 nA for lvt
Cband1_0n out1n plate1_0n {0.93f*cscale} $ as Cband1_0p
Nband1_0n plate1_0n band0 vdd vdd pmos_rvt l=21n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ as Nband1_0p
Cband2_0p out2p plate2_0p {0.93f*cscale} $ as Cband1_0p
Cband2_0n out2n plate2_0n {0.93f*cscale} $ as Cband1_0p
Nband2_0 plate2_0p band0 plate2_0n vdd pmos_rvt l=21n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ one switch serves both sides, Ron*C/2 2.1 ps

Cband1_1p out1p plate1_1p {1.78f*cscale} $ 2 units, fitted and trimmed as Cband1_0p
Nband1_1p plate1_1p band1 vdd vdd pmos_rvt l=21n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} $ Ron*C 3.9 ps
Cband1_1n out1n plate1_1n {1.78f*cscale} $ as Cband1_1p
Nband1_1n plate1_1n band1 vdd vdd pmos_rvt l=21n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} $ as Nband1_1p
Cband2_1p out2p plate2_1p {1.78f*cscale} $ as Cband1_1p
Cband2_1n out2n plate2_1n {1.78f*cscale} $ as Cband1_1p
Nband2_1 plate2_1p band1 plate2_1n vdd pmos_rvt l=21n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} $ as Nband2_0

Cband1_2p out1p plate1_2p {3.48f*cscale} $ 4 units, fitted as Cband1_0p; its shares added under 0.01 fF at mid-code
Nband1_2p plate1_2p band2 vdd vdd pmos_rvt l=21n nfin=8 asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)} $ Ron*C 3.8 ps
Cband1_2n out1n plate1_2n {3.48f*cscale} $ as Cband1_2p
Nband1_2n plate1_2n band2 vdd vdd pmos_rvt l=21n nfin=8 asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)} $ as Nband1_2p
Cband2_2p out2p plate2_2p {3.48f*cscale} $ as Cband1_2p
Cband2_2n out2n plate2_2n {3.48f*cscale} $ as Cband1_2p
Nband2_2 plate2_2p band2 plate2_2n vdd pmos_rvt l=21n nfin=8 asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)} $ as Nband2_0

* SEGMENT SHARES OF THE TRIM
* A share switch conducts only while its plate sits at vdd, that is while its band bit is 0,
* so one PMOS forms the band and code product. A code bit at 0 switches its capacitors in,
* which makes code 0 the slowest and code 7 the fastest.
Cshare0_0p out1p share0_0p {0.164f*cscale} $ code bit 0 share of band bit 0, its step over Ctrim0p's in proportion to the period that the segment adds at mid-code (ff, doubled wires)
Cshare0_0n out1n share0_0n {0.164f*cscale} $ as Cshare0_0p
Nshare0_0 share0_0p code0 share0_0n vdd pmos_rvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ as Ntrim0
Cshare0_1p out1p share0_1p {0.253f*cscale} $ code bit 1 share of band bit 0, its step over Ctrim1p's in proportion to the period that the segment adds at mid-code (ff, doubled wires)
Cshare0_1n out1n share0_1n {0.253f*cscale} $ as Cshare0_1p
Nshare0_1 share0_1p code1 share0_1n vdd pmos_rvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ as Ntrim0
Cshare0_2p out1p share0_2p {0.406f*cscale} $ code bit 2 share of band bit 0, its step over Ctrim2p's in proportion to the period that the segment adds at mid-code (ff, doubled wires)
Cshare0_2n out1n share0_2n {0.406f*cscale} $ as Cshare0_2p
Nshare0_2 share0_2p code2 share0_2n vdd pmos_rvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ as Ntrim0
Cshare1_0p out1p share1_0p {0.262f*cscale} $ code bit 0 share of band bit 1, its step over Ctrim0p's in proportion to the period that the segment adds at mid-code (ff, doubled wires)
Cshare1_0n out1n share1_0n {0.262f*cscale} $ as Cshare1_0p
Nshare1_0 share1_0p code0 share1_0n vdd pmos_rvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ as Ntrim0
Cshare1_1p out1p share1_1p {0.422f*cscale} $ code bit 1 share of band bit 1, its step over Ctrim1p's in proportion to the period that the segment adds at mid-code (ff, doubled wires)
Cshare1_1n out1n share1_1n {0.422f*cscale} $ as Cshare1_1p
Nshare1_1 share1_1p code1 share1_1n vdd pmos_rvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ as Ntrim0
Cshare1_2p out1p share1_2p {0.702f*cscale} $ code bit 2 share of band bit 1, its step over Ctrim2p's in proportion to the period that the segment adds at mid-code (ff, doubled wires)
Cshare1_2n out1n share1_2n {0.702f*cscale} $ as Cshare1_2p
Nshare1_2 share1_2p code2 share1_2n vdd pmos_rvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ as Ntrim0
Cshare2_0p out1p share2_0p {0.430f*cscale} $ code bit 0 share of band bit 2, its step over Ctrim0p's in proportion to the period that the segment adds at mid-code (ff, doubled wires)
Cshare2_0n out1n share2_0n {0.430f*cscale} $ as Cshare2_0p
Nshare2_0 share2_0p code0 share2_0n vdd pmos_rvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ as Ntrim0
Cshare2_1p out1p share2_1p {0.719f*cscale} $ code bit 1 share of band bit 2, its step over Ctrim1p's in proportion to the period that the segment adds at mid-code (ff, doubled wires)
Cshare2_1n out1n share2_1n {0.719f*cscale} $ as Cshare2_1p
Nshare2_1 share2_1p code1 share2_1n vdd pmos_rvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ as Ntrim0
Cshare2_2p out1p share2_2p {1.28f*cscale} $ code bit 2 share of band bit 2, its step over Ctrim2p's in proportion to the period that the segment adds at mid-code (ff, doubled wires)
Cshare2_2n out1n share2_2n {1.28f*cscale} $ as Cshare2_2p
Nshare2_2 share2_2p code2 share2_2n vdd pmos_rvt l=21n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ as Ntrim0

* FIXED SHARE OF THE TRIM
* With its switch open a code capacitor still loads the core through its plate's wire and
* junction, and that load grows with the wires. It costs a small capacitor the largest share of
* its step. With sizes fitted on single wire loads, doubled wires cut bit 0 by 14% and bit 2 by
* 5%, and the smallest step fell to 2.69% at ff. Every code capacitor is therefore sized for its
* step with doubled wires, where the bits are binary, so with single wires the small ones step a
* little more than their weight.
Ctrim0p out1p trim0p {0.90f*cscale} $ code bit 0 share of the fixed load, one unit of step (0.65 fF with doubled wires), which gives band 7 a first step of 3.3% at ff
Ctrim0n out1n trim0n {0.90f*cscale} $ as Ctrim0p
Ntrim0 trim0p code0 trim0n vdd pmos_rvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ 1 fin; trim and share switches grow with their capacitors to keep Ron*C/2 at 3 to 4 ps
Ctrim1p out1p trim1p {1.61f*cscale} $ code bit 1 share of the fixed load, two units of step with doubled wires
Ctrim1n out1n trim1n {1.61f*cscale} $ as Ctrim1p
Ntrim1 trim1p code1 trim1n vdd pmos_rvt l=21n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ as Ntrim0
Ctrim2p out1p trim2p {3.01f*cscale} $ code bit 2 share of the fixed load, four units of step with doubled wires
Ctrim2n out1n trim2n {3.01f*cscale} $ as Ctrim2p
Ntrim2 trim2p code2 trim2n vdd pmos_rvt l=21n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} $ as Ntrim0

* PLATE BIAS
Rplate1_0p plate1_0p vss {1meg*rscale} $ a plate whose band is out drifts to vss in a few ns, which turns its shares off; 0.7 uA while the band is in
Rplate1_0n plate1_0n vss {1meg*rscale} $ as Rplate1_0p
Rplate2_0p plate2_0p vdd {1meg*rscale} $ DC for the plate while the switch is open, far above the 50 kohm of 1 fF at 3 GHz
Rplate2_0n plate2_0n vdd {1meg*rscale} $ as Rplate2_0p
Rplate1_1p plate1_1p vss {1meg*rscale} $ as Rplate1_0p
Rplate1_1n plate1_1n vss {1meg*rscale} $ as Rplate1_0p
Rplate2_1p plate2_1p vdd {1meg*rscale} $ as Rplate2_0p
Rplate2_1n plate2_1n vdd {1meg*rscale} $ as Rplate2_0p
Rplate1_2p plate1_2p vss {1meg*rscale} $ as Rplate1_0p
Rplate1_2n plate1_2n vss {1meg*rscale} $ as Rplate1_0p
Rplate2_2p plate2_2p vdd {1meg*rscale} $ as Rplate2_0p
Rplate2_2n plate2_2n vdd {1meg*rscale} $ as Rplate2_0p
Rshare0_0p share0_0p plate1_0p {1meg*rscale} $ the share takes the DC of its band plate, as Rplate2_0p
Rshare0_0n share0_0n plate1_0n {1meg*rscale} $ as Rshare0_0p
Rshare0_1p share0_1p plate1_0p {1meg*rscale} $ as Rshare0_0p
Rshare0_1n share0_1n plate1_0n {1meg*rscale} $ as Rshare0_0p
Rshare0_2p share0_2p plate1_0p {1meg*rscale} $ as Rshare0_0p
Rshare0_2n share0_2n plate1_0n {1meg*rscale} $ as Rshare0_0p
Rshare1_0p share1_0p plate1_1p {1meg*rscale} $ as Rshare0_0p
Rshare1_0n share1_0n plate1_1n {1meg*rscale} $ as Rshare0_0p
Rshare1_1p share1_1p plate1_1p {1meg*rscale} $ as Rshare0_0p
Rshare1_1n share1_1n plate1_1n {1meg*rscale} $ as Rshare0_0p
Rshare1_2p share1_2p plate1_1p {1meg*rscale} $ as Rshare0_0p
Rshare1_2n share1_2n plate1_1n {1meg*rscale} $ as Rshare0_0p
Rshare2_0p share2_0p plate1_2p {1meg*rscale} $ as Rshare0_0p
Rshare2_0n share2_0n plate1_2n {1meg*rscale} $ as Rshare0_0p
Rshare2_1p share2_1p plate1_2p {1meg*rscale} $ as Rshare0_0p
Rshare2_1n share2_1n plate1_2n {1meg*rscale} $ as Rshare0_0p
Rshare2_2p share2_2p plate1_2p {1meg*rscale} $ as Rshare0_0p
Rshare2_2n share2_2n plate1_2n {1meg*rscale} $ as Rshare0_0p
Rtrim0p trim0p vdd {1meg*rscale} $ as Rplate2_0p
Rtrim0n trim0n vdd {1meg*rscale} $ as Rtrim0p
Rtrim1p trim1p vdd {1meg*rscale} $ as Rtrim0p
Rtrim1n trim1n vdd {1meg*rscale} $ as Rtrim0p
Rtrim2p trim2p vdd {1meg*rscale} $ as Rtrim0p
Rtrim2n trim2n vdd {1meg*rscale} $ as Rtrim0p

* OUTPUT
Xrestore vdd vss out2p ilfd_out strobe_restorer

* WIRES
Cw_out1p out1p vss {cwire_local*cscale}
Cw_out1n out1n vss {cwire_local*cscale}
Cw_out2p out2p vss {cwire_local*cscale}
Cw_out2n out2n vss {cwire_local*cscale}
Cw_tail1 tail1 vss {cwire_local*cscale}
Cw_tail2 tail2 vss {cwire_local*cscale}
Cw_nand_stack nand_stack vss {cwire_local*cscale}
Cw_inj_nand inj_nand vss {cwire_local*cscale}
Cw_inj_gate inj_gate vss {cwire_local*cscale}
Cw_plate1_0p plate1_0p vss {cwire_local*cscale}
Cw_plate1_0n plate1_0n vss {cwire_local*cscale}
Cw_plate2_0p plate2_0p vss {cwire_local*cscale}
Cw_plate2_0n plate2_0n vss {cwire_local*cscale}
Cw_plate1_1p plate1_1p vss {cwire_local*cscale}
Cw_plate1_1n plate1_1n vss {cwire_local*cscale}
Cw_plate2_1p plate2_1p vss {cwire_local*cscale}
Cw_plate2_1n plate2_1n vss {cwire_local*cscale}
Cw_plate1_2p plate1_2p vss {cwire_local*cscale}
Cw_plate1_2n plate1_2n vss {cwire_local*cscale}
Cw_plate2_2p plate2_2p vss {cwire_local*cscale}
Cw_plate2_2n plate2_2n vss {cwire_local*cscale}
Cw_share0_0p share0_0p vss {cwire_local*cscale}
Cw_share0_0n share0_0n vss {cwire_local*cscale}
Cw_share0_1p share0_1p vss {cwire_local*cscale}
Cw_share0_1n share0_1n vss {cwire_local*cscale}
Cw_share0_2p share0_2p vss {cwire_local*cscale}
Cw_share0_2n share0_2n vss {cwire_local*cscale}
Cw_share1_0p share1_0p vss {cwire_local*cscale}
Cw_share1_0n share1_0n vss {cwire_local*cscale}
Cw_share1_1p share1_1p vss {cwire_local*cscale}
Cw_share1_1n share1_1n vss {cwire_local*cscale}
Cw_share1_2p share1_2p vss {cwire_local*cscale}
Cw_share1_2n share1_2n vss {cwire_local*cscale}
Cw_share2_0p share2_0p vss {cwire_local*cscale}
Cw_share2_0n share2_0n vss {cwire_local*cscale}
Cw_share2_1p share2_1p vss {cwire_local*cscale}
Cw_share2_1n share2_1n vss {cwire_local*cscale}
Cw_share2_2p share2_2p vss {cwire_local*cscale}
Cw_share2_2n share2_2n vss {cwire_local*cscale}
Cw_trim0p trim0p vss {cwire_local*cscale}
Cw_trim0n trim0n vss {cwire_local*cscale}
Cw_trim1p trim1p vss {cwire_local*cscale}
Cw_trim1n trim1n vss {cwire_local*cscale}
Cw_trim2p trim2p vss {cwire_local*cscale}
Cw_trim2n trim2n vss {cwire_local*cscale}
.ends
