rtl/strobe_pkg.sv
rtl/strobe_reset_sync.sv
rtl/strobe_gray_count.sv
rtl/strobe_count_sample.sv
rtl/strobe_ref_monitor.sv
rtl/strobe_code_pick.sv
rtl/strobe_seq.sv
rtl/strobe_regs.sv
rtl/strobe_ctrl.sv
