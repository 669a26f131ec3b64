.subckt strobe_pll vdd vss ref ck_out band0 band1 band2 code0 code1 code2 inj_en mod0 mod1 icp0 icp1 icp2 icp3
+ pump_en hold seg0 seg1 seg2 seg3 gate_en gate_rst_n

* REFERENCE BUFFER
* Two inverters, so the detector acts on the rising edge of ref at the pin and div rises with it in lock
Xref_first vss vdd ref ref_n INVx2_ASAP7_75t_R
Xref_second vss vdd ref_n ref_buf INVx2_ASAP7_75t_R

* LOOP
Xbias vdd vss ibias_amp ibias_pump vmid strobe_bias
Xpfd vdd vss ref_buf div up upb dn dnb strobe_pfd
Xpump vdd vss up upb dn dnb icp0 icp1 icp2 icp3 pump_en ibias_pump vctrl strobe_pump
Xfilter vdd vss vctrl vmid hold ibias_amp strobe_filter
Xldo vdd vss vctrl vreg ibias_amp seg0 seg1 seg2 seg3 strobe_ldo
Xring vdd vreg vss band0 band1 band2 ring_out strobe_ring
Xilfd vdd vreg vss ring_out inj_en band0 band1 band2 code0 code1 code2 ilfd_out strobe_ilfd
Xtspc vdd vss ilfd_out mod0 mod1 div strobe_tspc
Xgate vdd vss ring_out gate_en gate_rst_n ck_out strobe_gate

* WIRES BETWEEN BLOCKS
Cw_ref ref vss {cwire_block*cscale}
Cw_ref_n ref_n vss {cwire_local*cscale}
Cw_ref_buf ref_buf vss {cwire_block*cscale}
Cw_ibias_amp ibias_amp vss {cwire_block*cscale}
Cw_ibias_pump ibias_pump vss {cwire_block*cscale}
Cw_vmid vmid vss {cwire_block*cscale}
Cw_div div vss {cwire_block*cscale}
Cw_up up vss {cwire_block*cscale}
Cw_upb upb vss {cwire_block*cscale}
Cw_dn dn vss {cwire_block*cscale}
Cw_dnb dnb vss {cwire_block*cscale}
Cw_vctrl vctrl vss {cwire_block*cscale}
Cw_vreg vreg vss {cwire_block*cscale}
Cw_ring_out ring_out vss {cwire_block*cscale}
Cw_ilfd_out ilfd_out vss {cwire_block*cscale}
Cw_ck_out ck_out vss {cwire_block*cscale}

* CONTROL WIRES
Cw_band0 band0 vss {cwire_block*cscale}
Cw_band1 band1 vss {cwire_block*cscale}
Cw_band2 band2 vss {cwire_block*cscale}
Cw_code0 code0 vss {cwire_block*cscale}
Cw_code1 code1 vss {cwire_block*cscale}
Cw_code2 code2 vss {cwire_block*cscale}
Cw_inj_en inj_en vss {cwire_block*cscale}
Cw_mod0 mod0 vss {cwire_block*cscale}
Cw_mod1 mod1 vss {cwire_block*cscale}
Cw_icp0 icp0 vss {cwire_block*cscale}
Cw_icp1 icp1 vss {cwire_block*cscale}
Cw_icp2 icp2 vss {cwire_block*cscale}
Cw_icp3 icp3 vss {cwire_block*cscale}
Cw_pump_en pump_en vss {cwire_block*cscale}
Cw_hold hold vss {cwire_block*cscale}
Cw_seg0 seg0 vss {cwire_block*cscale}
Cw_seg1 seg1 vss {cwire_block*cscale}
Cw_seg2 seg2 vss {cwire_block*cscale}
Cw_seg3 seg3 vss {cwire_block*cscale}
Cw_gate_en gate_en vss {cwire_block*cscale}
Cw_gate_rst_n gate_rst_n vss {cwire_block*cscale}
.ends
