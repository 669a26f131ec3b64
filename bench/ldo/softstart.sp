strobe_ldo soft start into a switching ring load
.include @HEADER@
.include @ROOT@/ip/strobe_wires.inc
.include @ROOT@/ip/strobe_window.inc
.include @ROOT@/ip/strobe_devices.inc
.include @CELLS@
.include @KIT@

* SUPPLY AND CONTROL
vsupply vdd 0 {vdd}
vctrl vctrl 0 {vmid}
Cw_vctrl vctrl 0 {cwire_block*cscale}

* BIAS LINE
* A 10 uA reference into the convention's device stands in for strobe_bias to save run time.
ibias vdd ibias 10u
Nbias ibias ibias 0 0 nmos_lvt l=42n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Cw_ibias ibias 0 {cwire_block*cscale}

* SEGMENT ENABLES
* One segment every 40 ns, as the sequencer does, through kit inverters
vstep0 step0 0 pulse({vdd} 0 1n 20p 20p 1u 2u)
vstep1 step1 0 pulse({vdd} 0 41n 20p 20p 1u 2u)
vstep2 step2 0 pulse({vdd} 0 81n 20p 20p 1u 2u)
vstep3 step3 0 pulse({vdd} 0 121n 20p 20p 1u 2u)
Xdrive0 0 vdd step0 seg0 INVx2_ASAP7_75t_R
Xdrive1 0 vdd step1 seg1 INVx2_ASAP7_75t_R
Xdrive2 0 vdd step2 seg2 INVx2_ASAP7_75t_R
Xdrive3 0 vdd step3 seg3 INVx2_ASAP7_75t_R
Cw_seg0 seg0 0 {cwire_block*cscale}
Cw_seg1 seg1 0 {cwire_block*cscale}
Cw_seg2 seg2 0 {cwire_block*cscale}
Cw_seg3 seg3 0 {cwire_block*cscale}

* BLOCK
Xldo vdd 0 vctrl vreg ibias seg0 seg1 seg2 seg3 strobe_ldo
Cw_vreg vreg 0 {cwire_block*cscale}

* RING LOAD
* Three inverters on VREG: about 1.5 mA at 3.9 GHz with VREG at 0.45 V (tt)
.subckt ring_stage vreg vss in out
Nn out in vss vss nmos_lvt l=21n nfin=240 asej={ajn(240)} adej={ajn(240)} psej={pjn(240)} pdej={pjn(240)}
Np out in vreg vreg pmos_lvt l=21n nfin=240 asej={ajn(240)} adej={ajn(240)} psej={pjn(240)} pdej={pjn(240)}
Cnode out vss 240f
.ends
Xstage1 vreg 0 ring1 ring2 ring_stage
Xstage2 vreg 0 ring2 ring3 ring_stage
Xstage3 vreg 0 ring3 ring1 ring_stage
Cload vreg 0 0.2p

.options method=trap
.tran 5p 180n
.control
run
meas tran one avg v(vreg) from=35n to=39n
meas tran two avg v(vreg) from=75n to=79n
meas tran three avg v(vreg) from=115n to=119n
meas tran final avg v(vreg) from=170n to=180n
meas tran highest max v(vreg) from=1n to=180n
meas tran lowest min v(vreg) from=170n to=180n
meas tran top max v(vreg) from=170n to=180n
meas tran current avg i(vsupply) from=170n to=180n
meas tran edge_first when v(ring1)=0.225 rise=1 from=170n
meas tran edge_last when v(ring1)=0.225 rise=11 from=170n
let vreg_one_seg_v = one
let vreg_two_seg_v = two
let vreg_three_seg_v = three
let ring_offset_mv = (final - v(vctrl)[0])*1000
let ring_ripple_mv = (top - lowest)*1000
let start_overshoot_mv = (highest - v(vctrl)[0])*1000
let ring_ghz = 10/(edge_last - edge_first)/1e9
let ring_ma = -current*1000
echo "vreg_one_seg_v = $&vreg_one_seg_v"
echo "vreg_two_seg_v = $&vreg_two_seg_v"
echo "vreg_three_seg_v = $&vreg_three_seg_v"
echo "ring_offset_mv = $&ring_offset_mv"
echo "ring_ripple_mv = $&ring_ripple_mv"
echo "start_overshoot_mv = $&start_overshoot_mv"
echo "ring_load_ghz = $&ring_ghz"
echo "supply_ma = $&ring_ma"
.endc
.end
