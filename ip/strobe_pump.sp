.subckt strobe_pump vdd vss up upb dn dnb icp0 icp1 icp2 icp3 en ibias vctrl
.param dvt_reference={agauss(0,sigma_vt,1)}
.param dvt_mirror={agauss(0,sigma_vt,1)}
.param dvt_diode={agauss(0,sigma_vt,1)}
.param dvt_level={agauss(0,sigma_vt,1)}
.param dvt_copy={agauss(0,sigma_vt,1)}
.param dvt_sink_reference={agauss(0,sigma_vt,1)}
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
.param dvt_buffer_tail={agauss(0,sigma_vt,1)}
.param dvt_in_dump={agauss(0,sigma_vt,1)}
.param dvt_in_ctrl={agauss(0,sigma_vt,1)}
.param dvt_load_mirror={agauss(0,sigma_vt,1)}
.param dvt_load_out={agauss(0,sigma_vt,1)}
.param dvt_drive={agauss(0,sigma_vt,1)}
.param dvt_buffer_sink={agauss(0,sigma_vt,1)}

* REFERENCE
Nreference ibias ibias vss vss nmos_lvt l=252n nfin=5 delvtrand={mismatch*dvt_reference} asej={ajn(5)} adej={ajn(5)} psej={pjn(5)} pdej={pjn(5)} $ 2 uA a fin, 0.43 V at ss leaves the bias output 45 mV
Nmirror vbp ibias vss vss nmos_lvt l=252n nfin=5 delvtrand={mismatch*dvt_mirror} asej={ajn(5)} adej={ajn(5)} psej={pjn(5)} pdej={pjn(5)} $ the whole reference into the pmos diode

* UP BIAS
* The diode's drain is held near the middle of the window's up headroom, so that the sources
* carry the reference current with vctrl near 0.45 V rather than at a diode's 0.4 V drop.
Ndiode vbp_drain vbp vdd vdd pmos_lvt l=126n nfin=5 delvtrand={mismatch*dvt_diode} asej={ajn(5)} adej={ajn(5)} psej={pjn(5)} pdej={pjn(5)} $ 2 uA a fin like the sources, vbp 0.23 V at ss keeps the mirror out of triode
Nlevel vbp level vbp_drain vdd pmos_lvt l=84n nfin=10 delvtrand={mismatch*dvt_level} asej={ajn(10)} adej={ajn(10)} psej={pjn(10)} pdej={pjn(10)} $ cascode, puts vbp_drain at 0.3 vdd plus its own VSG (0.17 V below vdd at ss)
Rlevel_top vdd level {700k*rscale} $ 0.7 uA
Rlevel_bottom level vss {300k*rscale} $ level = 0.3 vdd
Cvbp vdd vbp {200f*cscale} $ to vdd, so supply steps move vbp with the sources

* DOWN BIAS
* The sinks copy a pmos of the up bank whose drain sits near the centre of the window, so up
* and down share the pmos loss of headroom at the top and the error splits across the window.
Ncopy vbn vbp vdd vdd pmos_lvt l=126n nfin=5 delvtrand={mismatch*dvt_copy} asej={ajn(5)} adej={ajn(5)} psej={pjn(5)} pdej={pjn(5)} $ matched to the sources, VSD 0.15 V at ss and 0.20 V at ff
Nsink_reference vbn vbn sink_reference_source vss nmos_lvt l=252n nfin=5 delvtrand={mismatch*dvt_sink_reference} asej={ajn(5)} adej={ajn(5)} psej={pjn(5)} pdej={pjn(5)} $ 2 uA a fin like the sinks
Rsink_reference sink_reference_source vss {12k*rscale} $ 0.12 V, as every sink
Cvbn vbn vss {200f*cscale} $ holds the sink gates against drain kicks

* DOWN BANK
* Each sink drops 0.12 V over its own resistor, which cuts its share of the random mismatch to
* 40 to 50% and costs 3% of the current at vctrl 0.35 V (ss).
Nsink0 sink0 vbn sink0_source vss nmos_lvt l=252n nfin=1 delvtrand={mismatch*dvt_sink0} asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ 2 uA unit
Nsink1 sink1 vbn sink1_source vss nmos_lvt l=252n nfin=2 delvtrand={mismatch*dvt_sink1} asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ 2 units
Nsink2 sink2 vbn sink2_source vss nmos_lvt l=252n nfin=4 delvtrand={mismatch*dvt_sink2} asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} $ 4 units
Nsink3 sink3 vbn sink3_source vss nmos_lvt l=252n nfin=8 delvtrand={mismatch*dvt_sink3} asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)} $ 8 units
Rsink0 sink0_source vss {60k*rscale} $ 0.12 V at 2 uA
Rsink1 sink1_source vss {30k*rscale} $ scaled with its sink
Rsink2 sink2_source vss {15k*rscale} $ scaled with its sink
Rsink3 sink3_source vss {7.5k*rscale} $ scaled with its sink
Nselect0 dn_tail icp0 sink0 vss nmos_slvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ drain on dn_tail, so kept small
Nselect1 dn_tail icp1 sink1 vss nmos_slvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ one fin for two units
Nselect2 dn_tail icp2 sink2 vss nmos_slvt l=21n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ half a fin a unit
Nselect3 dn_tail icp3 sink3 vss nmos_slvt l=21n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} $ half a fin a unit

* UP BANK
* 126 nm at 2 uA a fin trades gm/ID at ff, where -40 C makes mismatch count most, against the
* current lost at the ss window top, where the source has 100 mV.
Nsource0 up_tail gate0 vdd vdd pmos_lvt l=126n nfin=1 delvtrand={mismatch*dvt_source0} asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ 2 uA unit
Nsource1 up_tail gate1 vdd vdd pmos_lvt l=126n nfin=2 delvtrand={mismatch*dvt_source1} asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)} $ 2 units
Nsource2 up_tail gate2 vdd vdd pmos_lvt l=126n nfin=4 delvtrand={mismatch*dvt_source2} asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} $ 4 units
Nsource3 up_tail gate3 vdd vdd pmos_lvt l=126n nfin=8 delvtrand={mismatch*dvt_source3} asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)} $ 8 units
Npass0 gate0 icp0 vbp vss nmos_slvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ static gate switch, vbp stays below vdd - 0.4 V
Npass1 gate1 icp1 vbp vss nmos_slvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ static gate switch
Npass2 gate2 icp2 vbp vss nmos_slvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ static gate switch
Npass3 gate3 icp3 vbp vss nmos_slvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ static gate switch
Noff0 gate0 icp0 vdd vdd pmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ parks an unused source at vdd
Noff1 gate1 icp1 vdd vdd pmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ parks an unused source at vdd
Noff2 gate2 icp2 vdd vdd pmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ parks an unused source at vdd
Noff3 gate3 icp3 vdd vdd pmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ parks an unused source at vdd

* STEERING
* Up switches are pmos and down switches nmos, each fed from its source's side. Their fins set
* the tail capacitance, which moves charge between dump and vctrl in proportion to the
* buffer's offset, so they are no larger than the headroom allows.
Nup_on up_tail upb up_out vdd pmos_slvt l=21n nfin=8 delvtrand={mismatch*dvt_up_on} asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)} $ 13 mV at the ss window top
Nup_off up_tail up up_dump vdd pmos_slvt l=21n nfin=8 delvtrand={mismatch*dvt_up_off} asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)} $ equal to the on switch, so the tail does not move when steered
Ndn_on dn_tail dn dn_out vss nmos_slvt l=21n nfin=4 delvtrand={mismatch*dvt_dn_on} asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} $ works as a cascode near the window top, where its gate has 0.12 V over vctrl
Ndn_off dn_tail dnb dn_dump vss nmos_slvt l=21n nfin=4 delvtrand={mismatch*dvt_dn_off} asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)} $ equal to the on switch

* ENABLE
* With en low only the paths to vctrl open, and the nodes between the switches are parked on
* dump. The bank keeps running, so the buffer and dump stay settled through a hold. Left
* floating, up_out charged to 0.6 V at each up edge and leaked 19 nA into vctrl through the
* open enable switch at ss.
Nup_gate up_out enable_n vctrl vdd pmos_lvt l=21n nfin=32 asej={ajn(32)} adej={ajn(32)} psej={pjn(32)} pdej={pjn(32)} $ 4 mV at the ss window top; up_out does not swing, so its size costs no charge
Nup_dump_gate up_dump vss dump vdd pmos_lvt l=21n nfin=32 asej={ajn(32)} adej={ajn(32)} psej={pjn(32)} pdej={pjn(32)} $ always on, copies the enable switch's drop into the dump path
Ndn_gate dn_out en vctrl vss nmos_slvt l=21n nfin=16 asej={ajn(16)} adej={ajn(16)} psej={pjn(16)} pdej={pjn(16)} $ down path to vctrl only while en is high
Ndn_dump_gate dn_dump vdd dump vss nmos_slvt l=21n nfin=16 asej={ajn(16)} adej={ajn(16)} psej={pjn(16)} pdej={pjn(16)} $ always on, copies the enable switch's drop
Nup_park up_out en dump vdd pmos_lvt l=21n nfin=8 asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)} $ carries the bank into dump when a hold takes up edges
Ndn_park dn_out enable_n dump vss nmos_slvt l=21n nfin=8 asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)} $ as the pmos for down edges; slvt since its gate has only vdd - vctrl
Nenable_p enable_n en vdd vdd pmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ static inverter
Nenable_n enable_n en vss vss nmos_lvt l=21n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)} $ as the pmos

* REPLICA BUFFER
* Two stages, unity gain from vctrl to dump. The second stage sinks up to 40 uA, which covers
* the whole bank steered into dump while the other side pumps.
Nbuffer_tail buffer_tail ibias vss vss nmos_lvt l=252n nfin=5 delvtrand={mismatch*dvt_buffer_tail} asej={ajn(5)} adej={ajn(5)} psej={pjn(5)} pdej={pjn(5)} $ 10 uA from the reference
Nin_dump buffer_mirror dump buffer_tail vss nmos_slvt l=42n nfin=10 delvtrand={mismatch*dvt_in_dump} asej={ajn(10)} adej={ajn(10)} psej={pjn(10)} pdej={pjn(10)} $ 0.5 uA a fin, VGS near 0.17 V at ss keeps the pair saturated at vctrl 0.55 V
Nin_ctrl buffer_out vctrl buffer_tail vss nmos_slvt l=42n nfin=10 delvtrand={mismatch*dvt_in_ctrl} asej={ajn(10)} adej={ajn(10)} psej={pjn(10)} pdej={pjn(10)} $ as the other input
Nload_mirror buffer_mirror buffer_mirror vdd vdd pmos_slvt l=42n nfin=10 delvtrand={mismatch*dvt_load_mirror} asej={ajn(10)} adej={ajn(10)} psej={pjn(10)} pdej={pjn(10)} $ low VSG leaves the pair 0.13 V at the ss window top
Nload_out buffer_out buffer_mirror vdd vdd pmos_slvt l=42n nfin=10 delvtrand={mismatch*dvt_load_out} asej={ajn(10)} adej={ajn(10)} psej={pjn(10)} pdej={pjn(10)} $ as the other load
Ndrive dump buffer_out vdd vdd pmos_slvt l=42n nfin=80 delvtrand={mismatch*dvt_drive} asej={ajn(80)} adej={ajn(80)} psej={pjn(80)} pdej={pjn(80)} $ 8 x a load at 40 uA, so the balanced stage has no systematic offset
Nbuffer_sink dump ibias vss vss nmos_lvt l=252n nfin=20 delvtrand={mismatch*dvt_buffer_sink} asej={ajn(20)} adej={ajn(20)} psej={pjn(20)} pdej={pjn(20)} $ 40 uA
Rzero buffer_out miller {1.4k*rscale} $ near 1/gm of the drive device, cancels the right-half-plane zero
Cmiller miller dump {300f*cscale} $ splits the poles against Cdump
Cdump dump vss {1p*cscale} $ holds dump through the pulses while the buffer recovers

* WIRES
Cw_vbp vbp vss {cwire_local*cscale}
Cw_vbp_drain vbp_drain vss {cwire_local*cscale}
Cw_level level vss {cwire_local*cscale}
Cw_vbn vbn vss {cwire_local*cscale}
Cw_sink_reference_source sink_reference_source vss {cwire_local*cscale}
Cw_sink0 sink0 vss {cwire_local*cscale}
Cw_sink1 sink1 vss {cwire_local*cscale}
Cw_sink2 sink2 vss {cwire_local*cscale}
Cw_sink3 sink3 vss {cwire_local*cscale}
Cw_sink0_source sink0_source vss {cwire_local*cscale}
Cw_sink1_source sink1_source vss {cwire_local*cscale}
Cw_sink2_source sink2_source vss {cwire_local*cscale}
Cw_sink3_source sink3_source vss {cwire_local*cscale}
Cw_dn_tail dn_tail vss {cwire_local*cscale}
Cw_up_tail up_tail vss {cwire_local*cscale}
Cw_gate0 gate0 vss {cwire_local*cscale}
Cw_gate1 gate1 vss {cwire_local*cscale}
Cw_gate2 gate2 vss {cwire_local*cscale}
Cw_gate3 gate3 vss {cwire_local*cscale}
Cw_up_out up_out vss {cwire_local*cscale}
Cw_up_dump up_dump vss {cwire_local*cscale}
Cw_dn_out dn_out vss {cwire_local*cscale}
Cw_dn_dump dn_dump vss {cwire_local*cscale}
Cw_enable_n enable_n vss {cwire_local*cscale}
Cw_dump dump vss {cwire_local*cscale}
Cw_buffer_tail buffer_tail vss {cwire_local*cscale}
Cw_buffer_mirror buffer_mirror vss {cwire_local*cscale}
Cw_buffer_out buffer_out vss {cwire_local*cscale}
Cw_miller miller vss {cwire_local*cscale}
.ends
