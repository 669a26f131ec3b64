.subckt strobe_pump vdd vss up upb dn dnb icp0 icp1 icp2 icp3 en ibias vctrl
.param dvt_bias={agauss(0,sigma_vt,1)}
.param dvt_sink0={agauss(0,sigma_vt,1)}
.param dvt_sink1={agauss(0,sigma_vt,1)}
.param dvt_sink2={agauss(0,sigma_vt,1)}
.param dvt_sink3={agauss(0,sigma_vt,1)}
.param dvt_source0={agauss(0,sigma_vt,1)}
.param dvt_source1={agauss(0,sigma_vt,1)}
.param dvt_source2={agauss(0,sigma_vt,1)}
.param dvt_source3={agauss(0,sigma_vt,1)}
.param dvt_up_on={agauss(0,sigma_vt,1)}
.param dvt_up_off={agauss(0,sigma_vt,1)}
.param dvt_dn_on={agauss(0,sigma_vt,1)}
.param dvt_dn_off={agauss(0,sigma_vt,1)}
.param dvt_sense_ctrl={agauss(0,sigma_vt,1)}
.param dvt_sense_dump={agauss(0,sigma_vt,1)}
.param dvt_load_ctrl={agauss(0,sigma_vt,1)}
.param dvt_load_dump={agauss(0,sigma_vt,1)}

* REFERENCE
Nbias ibias ibias vss vss nmos_lvt l=252n nfin=5 delvtrand={mismatch*dvt_bias} asej={ajn(5)} adej={ajn(5)} psej={pjn(5)} pdej={pjn(5)} $ 2 uA a fin like the sinks, VGS 0.42 V at tt, leaves 0.23 V for the bias output at ss

* DOWN BANK
* The 252 nm sinks run at gm/ID 11 (tt) to 13 (ff) against 19 to 23 at 42 nm, which shrinks
* the current error per millivolt of offset.
Nsink0 sink0 ibias vss vss nmos_lvt l=252n nfin=1 delvtrand={mismatch*dvt_sink0} asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ 2 uA unit, saturated from 0.25 V (own sweep)
Nsink1 sink1 ibias vss vss nmos_lvt l=252n nfin=2 delvtrand={mismatch*dvt_sink1} asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ 2 units
Nsink2 sink2 ibias vss vss nmos_lvt l=252n nfin=4 delvtrand={mismatch*dvt_sink2} asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} $ 4 units
Nsink3 sink3 ibias vss vss nmos_lvt l=252n nfin=8 delvtrand={mismatch*dvt_sink3} asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)} $ 8 units
Nselect0 dn_tail icp0 sink0 vss nmos_slvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ one fin a unit, a cascode in series with the down switch when vctrl is high
Nselect1 dn_tail icp1 sink1 vss nmos_slvt l=21n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ scaled with its sink
Nselect2 dn_tail icp2 sink2 vss nmos_slvt l=21n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} $ scaled with its sink
Nselect3 dn_tail icp3 sink3 vss nmos_slvt l=21n nfin=8 asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)} $ scaled with its sink

* UP BANK
Nsource0 up_tail gate0 vdd vdd pmos_lvt l=84n nfin=1 delvtrand={mismatch*dvt_source0} asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ 2 uA unit at VSG 0.36 to 0.45 V, gm/ID 11 at tt and 15 at ff (own sweep)
Nsource1 up_tail gate1 vdd vdd pmos_lvt l=84n nfin=2 delvtrand={mismatch*dvt_source1} asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ 2 units
Nsource2 up_tail gate2 vdd vdd pmos_lvt l=84n nfin=4 delvtrand={mismatch*dvt_source2} asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} $ 4 units
Nsource3 up_tail gate3 vdd vdd pmos_lvt l=84n nfin=8 delvtrand={mismatch*dvt_source3} asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)} $ 8 units
Npass0 gate0 icp0 vbp vss nmos_slvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ static gate switch, vbp stays below vdd - 0.3 V so one slvt fin passes it
Npass1 gate1 icp1 vbp vss nmos_slvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ static gate switch
Npass2 gate2 icp2 vbp vss nmos_slvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ static gate switch
Npass3 gate3 icp3 vbp vss nmos_slvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ static gate switch
Noff0 gate0 icp0 vdd vdd pmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ parks an unused source at vdd
Noff1 gate1 icp1 vdd vdd pmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ parks an unused source at vdd
Noff2 gate2 icp2 vdd vdd pmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ parks an unused source at vdd
Noff3 gate3 icp3 vdd vdd pmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ parks an unused source at vdd

* STEERING
* Up switches are pmos and down switches nmos, so on both sides the tail is the source of
* its switch and is set by the current. A pmos down switch loses charge at low vctrl.
Nup_on up_tail upb up_out vdd pmos_lvt l=21n nfin=16 delvtrand={mismatch*dvt_up_on} asej={ajn(16)} adej={ajn(16)} psej={pjn(16)} pdej={pjn(16)} $ 16 fins: 20 mV drop at 30 uA and ss top, lvt keeps its leakage into vctrl near 1 nA
Nup_off up_tail up up_dump vdd pmos_lvt l=21n nfin=16 delvtrand={mismatch*dvt_up_off} asej={ajn(16)} adej={ajn(16)} psej={pjn(16)} pdej={pjn(16)} $ equal to the on switch, so the tail does not move when steered
Ndn_on dn_tail dn dn_out vss nmos_slvt l=21n nfin=16 delvtrand={mismatch*dvt_dn_on} asej={ajn(16)} adej={ajn(16)} psej={pjn(16)} pdej={pjn(16)} $ gate at vdd leaves only 0.12 V over vctrl at ss top, so it works as a cascode there
Ndn_off dn_tail dnb dn_dump vss nmos_slvt l=21n nfin=16 delvtrand={mismatch*dvt_dn_off} asej={ajn(16)} adej={ajn(16)} psej={pjn(16)} pdej={pjn(16)} $ equal to the on switch

* ENABLE
* With en low the pump keeps running into dump and only the paths to vctrl open, so the
* matching loop stays settled through a hold and needs no time after release.
Nup_gate up_out enable_n vctrl vdd pmos_lvt l=21n nfin=16 asej={ajn(16)} adej={ajn(16)} psej={pjn(16)} pdej={pjn(16)} $ opens the up path to vctrl only while en is high; sized as the steering switch
Nup_dump_gate up_dump vss dump vdd pmos_lvt l=21n nfin=16 asej={ajn(16)} adej={ajn(16)} psej={pjn(16)} pdej={pjn(16)} $ always on, copies the drop of the enable switch into the dump path so the tail does not move
Ndn_gate dn_out en vctrl vss nmos_slvt l=21n nfin=16 asej={ajn(16)} adej={ajn(16)} psej={pjn(16)} pdej={pjn(16)} $ opens the down path to vctrl only while en is high
Ndn_dump_gate dn_dump vdd dump vss nmos_slvt l=21n nfin=16 asej={ajn(16)} adej={ajn(16)} psej={pjn(16)} pdej={pjn(16)} $ always on, copies the drop of the enable switch into the dump path
Nenable_p enable_n en vdd vdd pmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ static inverter for the up enable switch
Nenable_n enable_n en vss vss nmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ as the pmos

* REPLICA NODE
* The loop below trims the up bank until the net current into dump is zero, so up equals
* down with their random mismatch included. A unity-gain buffer here would have to carry
* that mismatch current, and its offset then moved dump by up to 100 mV.
Cdump dump vss {4p*cscale} $ a 10 ps phase error moves dump by 35 uV; with the amplifier it puts the loop crossing near 5 MHz

* MATCHING LOOP
Nsense_tail sense_tail ibias vss vss nmos_rvt l=42n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ about 3 uA from the reference diode, needs 0.1 V at vctrl 0.35 V
Nsense_ctrl sense_mirror vctrl sense_tail vss nmos_slvt l=42n nfin=2 delvtrand={mismatch*dvt_sense_ctrl} asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ slvt pair keeps the tail in saturation down to vctrl 0.35 V
Nsense_dump adjust dump sense_tail vss nmos_slvt l=42n nfin=2 delvtrand={mismatch*dvt_sense_dump} asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ as the other half
Nload_ctrl sense_mirror sense_mirror vdd vdd pmos_slvt l=21n nfin=2 delvtrand={mismatch*dvt_load_ctrl} asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ low VSG keeps the pair saturated at vctrl 0.55 V and ss; a 42 nm load lowered the offset only from 25 to 22 mV rms and cost 15 mV of systematic offset there
Nload_dump adjust sense_mirror vdd vdd pmos_slvt l=21n nfin=2 delvtrand={mismatch*dvt_load_dump} asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ as the other half
Rzero adjust adjust_hold {50k*rscale} $ zero near 3 MHz, below the loop crossing; a 20 mV step of vctrl settles in about 80 ns
Cadjust adjust_hold vss {1p*cscale} $ integrating capacitor of the loop
Nadjust vbp adjust vss vss nmos_rvt l=84n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ weak device so adjust sits near 0.42 V, inside the amplifier range at every vctrl
Nvbp vbp vbp vdd vdd pmos_lvt l=84n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ same geometry as a source unit, vbp 0.20 to 0.35 V over corners, codes and window
Cvbp vdd vbp {200f*cscale} $ to vdd, so supply steps move vbp with the sources; pole near 20 MHz

* WIRES
Cw_sink0 sink0 vss {cwire_local*cscale}
Cw_sink1 sink1 vss {cwire_local*cscale}
Cw_sink2 sink2 vss {cwire_local*cscale}
Cw_sink3 sink3 vss {cwire_local*cscale}
Cw_dn_tail dn_tail vss {cwire_local*cscale}
Cw_up_tail up_tail vss {cwire_local*cscale}
Cw_gate0 gate0 vss {cwire_local*cscale}
Cw_gate1 gate1 vss {cwire_local*cscale}
Cw_gate2 gate2 vss {cwire_local*cscale}
Cw_gate3 gate3 vss {cwire_local*cscale}
Cw_vbp vbp vss {cwire_local*cscale}
Cw_dump dump vss {cwire_local*cscale}
Cw_up_out up_out vss {cwire_local*cscale}
Cw_up_dump up_dump vss {cwire_local*cscale}
Cw_dn_out dn_out vss {cwire_local*cscale}
Cw_dn_dump dn_dump vss {cwire_local*cscale}
Cw_enable_n enable_n vss {cwire_local*cscale}
Cw_sense_tail sense_tail vss {cwire_local*cscale}
Cw_sense_mirror sense_mirror vss {cwire_local*cscale}
Cw_adjust adjust vss {cwire_local*cscale}
Cw_adjust_hold adjust_hold vss {cwire_local*cscale}
.ends
