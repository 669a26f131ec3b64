set ref_period 2500

# div is constrained at the fastest rate that its logic can see, not at lock (Control logic,
# Limits). A dividing ILFD keeps div below 1.1 GHz, but one that passes the ring through at
# modulus 5 gives up to 2.39 GHz in a search (band 7 at VMID, ff), so 400 ps (2.5 GHz) is used.
set div_period 400

# CLOCKS
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name div_clk -period $div_period [get_ports div_clk]
set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]

# PORT BUDGETS
# The register master is a ref-domain block, so its bus takes 30% of the ref period each way and
# leaves 40% for the combinational read. The analog blocks take their settings as levels, and
# 20% of the period covers the wire to them.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival ref_clk]
set register_inputs [get_ports {reg_wr reg_addr[*] reg_wdata[*]}]
set analog_outputs [get_ports {band[*] code[*] inj_en mod[*] icp[*] pump_en hold seg[*] gate_en gate_rst_n \
                                   lock lor cal_fail}]
set_input_delay {*}$outside -max [expr {0.3 * $ref_period}] $register_inputs
set_input_delay {*}$outside -min 0 $register_inputs
set_output_delay {*}$outside -max [expr {0.3 * $ref_period}] [get_ports {reg_rdata[*]}]
set_output_delay {*}$outside -min 0 [get_ports {reg_rdata[*]}]
set_output_delay {*}$outside -max [expr {0.2 * $ref_period}] $analog_outputs
set_output_delay {*}$outside -min 0 $analog_outputs

# pg is asynchronous. Its clock only completes the port's constraints, and its bound is set below.
set_input_delay {*}$outside 0 [get_ports pg]

# CROSSINGS
# Every crossing below ends in a synchroniser, where a hold check has no meaning. Each keeps a
# bound of one fastest div cycle, which holds the Gray bits' skew under one count.

# pg releases the reset synchronisers ref_reset and div_reset
set_max_delay $div_period -from [get_ports pg] -to [get_cells {ref_reset.* div_reset.*}]
set_false_path -hold -from [get_ports pg] -to [get_cells {ref_reset.* div_reset.*}]

# Gray count into the falling-edge sample count_sample.first
set_max_delay $div_period -ignore_clock_latency -from [get_clocks div_clk] -to [get_pins count_sample.first*/D]
set_false_path -hold -from [get_clocks div_clk] -to [get_pins count_sample.first*/D]

# ref/4 into the synchroniser ref_monitor.quarter_sync
set_max_delay $div_period -ignore_clock_latency -from [get_clocks ref_clk] \
    -to [get_pins {ref_monitor.quarter_sync[0]*/D}]
set_false_path -hold -from [get_clocks ref_clk] -to [get_pins {ref_monitor.quarter_sync[0]*/D}]

# Sequencer's parked flag into the synchroniser ref_monitor.safe_sync
set_max_delay $div_period -ignore_clock_latency -from [get_clocks ref_clk] \
    -to [get_pins {ref_monitor.safe_sync[0]*/D}]
set_false_path -hold -from [get_clocks ref_clk] -to [get_pins {ref_monitor.safe_sync[0]*/D}]

# Loss flag into the asynchronous controls of the synchronisers loss_sync and loss_copy
set_max_delay $div_period -ignore_clock_latency -from [get_cells ref_monitor.loss*] \
    -to [get_cells {loss_sync.* loss_copy.*}]
set_false_path -hold -from [get_cells ref_monitor.loss*] -to [get_cells {loss_sync.* loss_copy.*}]

# The div-domain park overrides the sequencer's outputs while ref is missing, so it gets the same
# budget to the pins as a ref-domain path. gate_en and gate_rst_n are synchronised again inside
# the output gate, and the pump and hold switches take levels.
set_max_delay $ref_period -ignore_clock_latency -from [get_cells {ref_monitor.parked* ref_monitor.hold_closed*}] \
    -to [get_ports {pump_en gate_en hold gate_rst_n reg_rdata[3]}]
