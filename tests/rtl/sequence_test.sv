// Directed sequences of strobe_ctrl around the behavioural divider stand-in.
`timescale 1ps / 1fs

module sequence_test;

  import strobe_pkg::*;

  localparam int  REF_HALF     = 1250;
  localparam int  LOCK_BUDGET  = 3658;  // cycles, power-good to lock
  localparam int  EXPECT_CODE  = 3;     // all eight codes divide by default
  localparam int  COUNT_CYCLES = 72;    // one count, settling included
  localparam int  FINAL_CYCLES = 136;   // one count in the final band
  localparam int  GATE_WAIT    = 8;     // gate_en low to gate reset and hold closed
  localparam int  FIRST_COUNT  = 130;   // pg to the first count: synchroniser and precharge
  localparam int  RELEASE      = 2730;  // pg to release, 21 counts and 8 final band counts

  logic       pg;
  logic       ref_clk = 1'b0;
  logic       ref_running = 1'b1;
  logic       div_clk;
  logic       reg_wr = 1'b0;
  logic [2:0] reg_addr = 3'd1;
  logic [7:0] reg_wdata = 8'd0;
  logic [7:0] reg_rdata;
  logic [2:0] band;
  logic [2:0] code;
  logic       inj_en;
  logic [1:0] mod;
  logic [3:0] icp;
  logic       pump_en;
  logic       hold;
  logic [3:0] seg;
  logic       gate_en;
  logic       gate_rst_n;
  logic       lock;
  logic       lor;
  logic       cal_fail;

  int         cycle = 0;
  int         cases = 0;
  int         failures = 0;
  int         entries [16];
  int         overlap = 0;      // pump enabled with hold closed
  int         free_faults = 0;  // free count not at code 4 with injection off
  int         gate_faults = 0;  // gate enabled while in reset
  int         pump_seen = 0;
  int         gate_seen = 0;
  int         lock_seen = 0;
  int         measure_faults = 0;
  int         measure_changes = 0;
  int         last_change = 0;
  state_t     last_state = ST_START;
  logic [6:0] last_settings = '0;
  logic [3:0] icp_read;

  strobe_ctrl dut (.*);

  divider_standin standin (
      .ref_clk    (ref_clk),
      .ref_running(ref_running),
      .band       (band),
      .code       (code),
      .inj_en     (inj_en),
      .mod        (mod),
      .pump_en    (pump_en),
      .hold       (hold),
      .seg        (seg),
      .div_clk    (div_clk)
  );

  // REFERENCE
  always begin
    #REF_HALF;
    if (ref_running) ref_clk = !ref_clk;
  end

  always @(posedge ref_clk) cycle <= cycle + 1;

  // MONITORS
  function automatic logic counting(input state_t state);
    return (state == ST_FREE) || (state == ST_TRIAL) || (state == ST_NEIGHBOUR)
        || (state == ST_FINAL);
  endfunction

  always @(posedge ref_clk) begin
    if (dut.state != last_state) entries[dut.state] <= entries[dut.state] + 1;
    last_state <= dut.state;
    if ((dut.state == ST_FREE) && (inj_en || (code != 3'd4))) free_faults <= free_faults + 1;
  end

  // While counting, the band, code and injection settings change only at multiples of the count
  // that has just ended. Entry to the final band always changes the code, so no run of equal
  // settings spans counts of both lengths.
  function automatic int count_cycles(input state_t state);
    return (state == ST_FINAL) ? FINAL_CYCLES : COUNT_CYCLES;
  endfunction

  always @(posedge ref_clk) begin
    if ({band, code, inj_en} != last_settings) begin
      if (counting(dut.state) && counting(last_state)) begin
        if ((cycle - last_change) % count_cycles(last_state) != 0)
          measure_faults <= measure_faults + 1;
        measure_changes <= measure_changes + 1;
      end
      last_change <= cycle;
    end
    last_settings <= {band, code, inj_en};
  end

  always @(pump_en, hold, gate_en, gate_rst_n, lock) begin
    #1;
    if (pump_en && hold) overlap++;
    if (gate_en && !gate_rst_n) gate_faults++;
    if (pump_en) pump_seen++;
    if (gate_en) gate_seen++;
    if (lock) lock_seen++;
  end

  // HELPERS
  function automatic logic [2:0] expected_band(input int channel);
    case (channel)
      0:       return 3'd2;
      1, 2:    return 3'd3;
      default: return 3'd4;
    endcase
  endfunction

  task automatic clear_monitors();
    foreach (entries[i]) entries[i] = 0;
    overlap = 0;
    free_faults = 0;
    gate_faults = 0;
    pump_seen = 0;
    gate_seen = 0;
    lock_seen = 0;
    measure_faults = 0;
    measure_changes = 0;
  endtask

  task automatic standin_defaults();
    standin.ring_ghz      = '{3.0, 3.6, 4.32, 5.184, 6.2208, 7.46496, 8.957952, 10.7495424};
    standin.code_step     = 0.04;
    standin.lock_low      = 0.80;
    standin.lock_high     = 1.20;
    standin.below_pull    = 1.0;
    standin.ilfd_skew     = 1.0;
    standin.dead          = 1'b0;
    standin.align_spread  = 0;
    standin.settle_cycles = 320;
  endtask

  task automatic power_up();
    ref_running = 1'b1;
    pg = 1'b0;
    repeat (10) @(posedge ref_clk);
    clear_monitors();
    @(negedge ref_clk);
    cycle = 0;
    pg = 1'b1;
    while (!dut.ref_rst_n) @(negedge ref_clk);
  endtask

  task automatic write_reg(input logic [2:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    reg_wr    = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    @(negedge ref_clk);
    reg_wr   = 1'b0;
    reg_addr = 3'd1;
  endtask

  function automatic logic [7:0] ctrl_value(input int channel, input logic run,
                                            input logic hold_request);
    return {3'b000, 1'b1, hold_request, run, 2'(channel)};
  endfunction

  task automatic wait_lock(input int limit, output int cycles);
    int start;
    start = cycle;
    while (!lock && (cycle - start < limit)) @(posedge ref_clk);
    cycles = lock ? cycle - start : -1;
  endtask

  task automatic wait_state(input state_t target, input int limit);
    int start;
    start = cycle;
    while ((dut.state != target) && (cycle - start < limit)) @(posedge ref_clk);
  endtask

  task automatic stop_ref(input int nanoseconds);
    @(negedge ref_clk);
    ref_running = 1'b0;
    #(nanoseconds * 1000);
    ref_running = 1'b1;
  endtask

  task automatic report(input string name, input logic ok, input string detail);
    cases++;
    if (!ok) failures++;
    $display("CASE %-22s %s  %s", name, ok ? "PASS" : "FAIL", detail);
  endtask

  function automatic logic outputs_running(input int channel);
    return lock && !hold && pump_en && gate_en && gate_rst_n && !cal_fail
        && (mod == 2'(channel)) && inj_en && (seg == 4'hF) && (overlap == 0)
        && (free_faults == 0) && (gate_faults == 0);
  endfunction

  // CASES
  task automatic lock_from_power_good(input int channel);
    int  lock_cycles;
    int  first_count;
    int  release_cycle;
    logic ok;
    string name;
    standin_defaults();
    power_up();
    if (channel != 3) write_reg(3'd0, ctrl_value(channel, 1'b1, 1'b0));
    wait_state(ST_FREE, 400);
    first_count = cycle;
    wait_state(ST_RELEASED, 2 * LOCK_BUDGET);
    release_cycle = cycle;
    wait_lock(4 * LOCK_BUDGET, lock_cycles);
    if (lock_cycles >= 0) lock_cycles = cycle;
    ok = (lock_cycles > 0) && outputs_running(channel) && (band == expected_band(channel))
      && (code == 3'(EXPECT_CODE)) && (measure_faults == 0) && (entries[ST_FAIL] == 0);
    if (channel == 3) ok = ok && (lock_cycles <= LOCK_BUDGET) && (first_count == FIRST_COUNT)
                        && (release_cycle == RELEASE);
    name = $sformatf("lock_channel_%0d", channel);
    report(name, ok, $sformatf("lock at cycle %0d, first count at %0d, release at %0d, band %0d code %0d, %0d counts, %0d off the count grid",
                               lock_cycles, first_count, release_cycle, band, code, measure_changes,
                               measure_faults));
  endtask

  // DR5: lock held for 10,000 cycles with div edges scattered 20 ps about the ref edge
  task automatic aligned_edges();
    logic ok;
    standin.align_spread = 20;
    clear_monitors();
    repeat (10000) @(posedge ref_clk);
    ok = lock && !lor && (dut.state == ST_LOCKED) && (entries[ST_LOST] == 0) && pump_en;
    standin.align_spread = 0;
    report("aligned_edges", ok, $sformatf("lock %0b lor %0b after 10000 cycles", lock, lor));
  endtask

  task automatic cal_fail_case();
    int lock_cycles;
    logic ok;
    standin_defaults();
    standin.ilfd_skew = 0.5;
    power_up();
    wait_state(ST_FAIL, 2000);
    repeat (4000) @(posedge ref_clk);
    ok = cal_fail && !lock && hold && !pump_en && !gate_en && !gate_rst_n
      && (dut.state == ST_FAIL) && (pump_seen == 0) && (gate_seen == 0) && (lock_seen == 0);
    report("pass_through_all_codes", ok,
           $sformatf("cal_fail %0b, pump enabled %0d times, lock %0d times",
                     cal_fail, pump_seen, lock_seen));
  endtask

  task automatic partial_pass_through();
    int lock_cycles;
    logic ok;
    standin_defaults();
    standin.ilfd_skew = 0.82;
    power_up();
    wait_lock(4 * LOCK_BUDGET, lock_cycles);
    ok = (lock_cycles > 0) && outputs_running(3) && (band == 3'd4) && (code == 3'd6);
    report("pass_through_codes_0_4", ok, $sformatf("band %0d code %0d, lock %0b", band, code, lock));
  endtask

  task automatic passing_run_0_5();
    int lock_cycles;
    logic ok;
    standin_defaults();
    standin.ilfd_skew = 1.18;
    power_up();
    wait_lock(4 * LOCK_BUDGET, lock_cycles);
    ok = (lock_cycles > 0) && outputs_running(3) && (band == 3'd4) && (code == 3'd2);
    report("passing_run_codes_0_5", ok, $sformatf("band %0d code %0d, lock %0b", band, code, lock));
  endtask

  // DR1: a locked divider at 63.5 counts reads 63 and 64 and must be accepted
  task automatic half_count();
    int lock_cycles;
    logic ok;
    standin_defaults();
    standin.ring_ghz[4] = 6.35;
    power_up();
    wait_lock(4 * LOCK_BUDGET, lock_cycles);
    ok = (lock_cycles > 0) && outputs_running(3) && (band == 3'd4) && (code == 3'(EXPECT_CODE));
    report("locked_at_half_count", ok, $sformatf("band %0d code %0d, lock %0b", band, code, lock));
  endtask

  // DR1 on the final band, whose 128-cycle count sits at 127.5 and reads 127 and 128
  task automatic final_half_count();
    int lock_cycles;
    logic ok;
    standin_defaults();
    standin.ring_ghz[4] = 6.375;
    power_up();
    wait_lock(4 * LOCK_BUDGET, lock_cycles);
    ok = (lock_cycles > 0) && outputs_running(3) && (band == 3'd4) && (code == 3'(EXPECT_CODE));
    report("final_half_count", ok, $sformatf("band %0d code %0d, lock %0b", band, code, lock));
  endtask

  // No code locks, and each keeps 0.361 of its free offset from half the ring. With a 3.5% step
  // the 64-cycle count moves by about 0.8 a code step, and in this run the trials accept a code.
  // The final band must refuse it, as it reads about 1.6 counts a step.
  task automatic pulled_divider();
    logic ok;
    standin_defaults();
    standin.lock_low   = 1.5;
    standin.lock_high  = 1.5;
    standin.below_pull = 0.361;
    standin.code_step  = 0.035;
    power_up();
    wait_state(ST_FAIL, 2 * LOCK_BUDGET);
    repeat (4000) @(posedge ref_clk);
    ok = cal_fail && (dut.state == ST_FAIL) && (pump_seen == 0) && (lock_seen == 0)
      && (entries[ST_FINAL] == 1);
    report("pulled_divider_refused", ok,
           $sformatf("cal_fail %0b, final band entries %0d, pump enabled %0d times", cal_fail,
                     entries[ST_FINAL], pump_seen));
  endtask

  // DR1: a divider that never locks, with a 3% code step, must be refused
  task automatic free_running();
    logic ok;
    standin_defaults();
    standin.code_step = 0.03;
    standin.lock_low  = 1.5;
    standin.lock_high = 1.5;
    power_up();
    wait_state(ST_FAIL, 2000);
    repeat (4000) @(posedge ref_clk);
    ok = cal_fail && (dut.state == ST_FAIL) && (pump_seen == 0) && (lock_seen == 0);
    report("free_running_refused", ok, $sformatf("cal_fail %0b, pump enabled %0d times", cal_fail,
                                                 pump_seen));
  endtask

  // R1 and R4 with ref stopped after lock, then re-acquire without a search
  task automatic loss_after_lock();
    int   lock_cycles;
    logic ok;
    logic during;
    logic [7:0] status;
    logic [2:0] band_before;
    logic [2:0] code_before;
    realtime gate_off;
    realtime pump_off;
    realtime hold_on;
    band_before = band;
    code_before = code;
    clear_monitors();
    fork
      stop_ref(2000);
      begin
        @(negedge gate_en) gate_off = $realtime;
        @(posedge hold) hold_on = $realtime;
      end
      begin
        @(negedge pump_en) pump_off = $realtime;
      end
    join
    during = 1'b1;
    ok = 1'b1;
    wait_lock(2000, lock_cycles);
    status = reg_rdata;
    ok = (lock_cycles > 0) && lor && status[1] && (entries[ST_FREE] == 0)
      && (entries[ST_LOST] == 1) && (band == band_before) && (code == code_before)
      && (gate_off == pump_off) && (hold_on > gate_off) && outputs_running(3);
    write_reg(3'd1, 8'h02);
    @(negedge ref_clk);
    ok = ok && !lor;
    report("loss_after_lock", ok,
           $sformatf("re-lock in %0d cycles, hold closed %0.1f ns after gate and pump, lor cleared %0b",
                     lock_cycles, (hold_on - gate_off) / 1000.0, !lor));
  endtask

  // R4 flags sampled while ref is missing
  task automatic flags_while_missing();
    logic ok;
    logic [7:0] status;
    int lock_cycles;
    fork
      stop_ref(1000);
      begin
        #500_000;
        reg_addr = 3'd1;
        #10;
        status = reg_rdata;
        ok = !lock && lor && !status[0] && status[1] && status[3] && hold && !pump_en
          && !gate_en && !gate_rst_n;
      end
    join
    wait_lock(2000, lock_cycles);
    write_reg(3'd1, 8'h02);
    report("flags_while_ref_missing", ok && (lock_cycles > 0),
           $sformatf("STATUS %08b while ref was stopped", status));
  endtask

  // R3: gate first, 8 cycles, then gate reset, hold and a full search
  task automatic channel_change(input int from, input int to);
    int   lock_cycles;
    int   gate_cycle;
    int   reset_cycle;
    int   hold_cycle;
    logic ok;
    clear_monitors();
    fork
      write_reg(3'd0, ctrl_value(to, 1'b1, 1'b0));
      begin
        @(negedge gate_en) gate_cycle = cycle;
        @(negedge gate_rst_n) reset_cycle = cycle;
      end
      begin
        @(posedge hold) hold_cycle = cycle;
      end
    join
    wait_lock(4 * LOCK_BUDGET, lock_cycles);
    ok = (lock_cycles > 0) && (reset_cycle - gate_cycle == GATE_WAIT)
      && (hold_cycle == reset_cycle) && (entries[ST_FREE] == 4) && outputs_running(to)
      && (band == expected_band(to));
    report($sformatf("channel_change_%0d_to_%0d", from, to), ok,
           $sformatf("gate reset %0d cycles after gate_en fell, lock %0d cycles after the write, band %0d",
                     reset_cycle - gate_cycle, lock_cycles, band));
  endtask

  // DR6: ref stopped in the first trial of a search from power-good
  task automatic loss_in_first_trial();
    int lock_cycles;
    logic ok;
    standin_defaults();
    power_up();
    wait_state(ST_TRIAL, 1000);
    repeat (200) @(posedge ref_clk);
    stop_ref(100);
    wait_lock(4 * LOCK_BUDGET, lock_cycles);
    ok = (lock_cycles > 0) && (entries[ST_LOST] == 1) && (entries[ST_START] == 1)
      && outputs_running(3) && (band == 3'd4) && lor;
    report("loss_in_first_trial", ok,
           $sformatf("restarts %0d, lock %0d cycles after ref returned, band %0d",
                     entries[ST_START], lock_cycles, band));
    write_reg(3'd1, 8'h02);
  endtask

  // DR15: channel 0 locked, channel 3 written, ref stopped in the band 4 trial
  task automatic loss_after_channel_change();
    int lock_cycles;
    logic ok;
    standin_defaults();
    power_up();
    write_reg(3'd0, ctrl_value(0, 1'b1, 1'b0));
    wait_lock(4 * LOCK_BUDGET, lock_cycles);
    clear_monitors();
    write_reg(3'd0, ctrl_value(3, 1'b1, 1'b0));
    wait_state(ST_TRIAL, 1000);
    repeat (200) @(posedge ref_clk);
    stop_ref(100);
    wait_lock(4 * LOCK_BUDGET, lock_cycles);
    ok = (lock_cycles > 0) && (entries[ST_LOST] == 1) && (entries[ST_START] == 2)
      && outputs_running(3) && (band == 3'd4);
    report("loss_after_channel_change", ok,
           $sformatf("searches started %0d, band %0d, lock %0b", entries[ST_START], band, lock));
    write_reg(3'd1, 8'h02);
  endtask

  // R1 by request: gate and pump off, hold closed 8 cycles later, re-acquire on release
  task automatic hold_request();
    int   lock_cycles;
    int   gate_cycle;
    int   hold_cycle;
    logic ok;
    logic [7:0] status;
    clear_monitors();
    fork
      write_reg(3'd0, ctrl_value(3, 1'b1, 1'b1));
      begin
        @(negedge gate_en) gate_cycle = cycle;
        @(posedge hold) hold_cycle = cycle;
      end
    join
    repeat (100) @(posedge ref_clk);
    status = reg_rdata;
    ok = hold && !pump_en && !gate_en && !lock && status[3] && (dut.state == ST_HOLD)
      && (hold_cycle - gate_cycle == GATE_WAIT);
    write_reg(3'd0, ctrl_value(3, 1'b1, 1'b0));
    wait_lock(2000, lock_cycles);
    ok = ok && (lock_cycles > 0) && (entries[ST_FREE] == 0) && outputs_running(3);
    report("hold_request", ok,
           $sformatf("hold closed %0d cycles after gate_en fell, re-lock in %0d cycles",
                     hold_cycle - gate_cycle, lock_cycles));
  endtask

  task automatic run_cleared();
    int   lock_cycles;
    logic ok;
    clear_monitors();
    write_reg(3'd0, ctrl_value(3, 1'b0, 1'b0));
    repeat (2000) @(posedge ref_clk);
    ok = (dut.state == ST_PARK) && hold && !pump_en && !gate_en && !gate_rst_n && !lock;
    write_reg(3'd0, ctrl_value(3, 1'b1, 1'b0));
    wait_lock(4 * LOCK_BUDGET, lock_cycles);
    ok = ok && (lock_cycles > 0) && (entries[ST_FREE] == 4) && outputs_running(3);
    report("run_cleared", ok, $sformatf("parked 2000 cycles, full search and lock in %0d cycles",
                                        lock_cycles));
  endtask

  // Output enable low at lock keeps the gate in reset, and later only gates it
  task automatic output_enable();
    int   lock_cycles;
    logic at_lock;
    logic enabled;
    logic gated;
    standin_defaults();
    power_up();
    write_reg(3'd0, 8'h07);
    wait_lock(4 * LOCK_BUDGET, lock_cycles);
    repeat (4) @(posedge ref_clk);
    at_lock = (lock_cycles > 0) && !gate_en && !gate_rst_n && !hold && pump_en;
    write_reg(3'd0, 8'h17);
    repeat (2) @(posedge ref_clk);
    enabled = gate_en && gate_rst_n && lock;
    write_reg(3'd0, 8'h07);
    repeat (2) @(posedge ref_clk);
    gated = !gate_en && gate_rst_n && lock && (dut.state == ST_LOCKED);
    write_reg(3'd0, 8'h17);
    report("output_enable", at_lock && enabled && gated && (gate_faults == 0),
           $sformatf("in reset at lock %0b, enabled %0b, gated without reset %0b", at_lock, enabled,
                     gated));
  endtask

  // ICP0 to ICP3 reset to their own values, each at its own address, and the pump takes the
  // register of the channel that runs
  task automatic read_icp(input int index);
    @(negedge ref_clk);
    reg_addr = 3'(3 + index);
    #10;
    icp_read = reg_rdata[3:0];
    reg_addr = 3'd1;
  endtask

  task automatic icp_registers();
    logic [3:0][3:0] reset_codes;
    logic [3:0][3:0] seen;
    logic [3:0][3:0] after;
    logic            ok;
    logic            own_code;
    logic            written;
    reset_codes = {RESET_ICP3, RESET_ICP2, RESET_ICP1, RESET_ICP0};
    standin_defaults();
    power_up();
    for (int index = 0; index < 4; index++) begin
      read_icp(index);
      seen[index] = icp_read;
    end
    ok = (seen == reset_codes) && ((seen[0] != seen[1]) || (seen[1] != seen[2]) || (seen[2] != seen[3]));
    own_code = (mod == 2'd3) && (icp == RESET_ICP3);
    write_reg(3'd0, ctrl_value(0, 1'b1, 1'b0));
    wait_state(ST_FREE, 400);
    own_code = own_code && (mod == 2'd0) && (icp == RESET_ICP0);
    write_reg(3'd4, 8'h0C);
    for (int index = 0; index < 4; index++) begin
      read_icp(index);
      after[index] = icp_read;
    end
    written = (after == {seen[3], seen[2], 4'd12, seen[0]}) && (icp == RESET_ICP0);
    power_up();
    read_icp(1);
    written = written && (icp_read == RESET_ICP1);
    report("icp_registers", ok && own_code && written,
           $sformatf("ICP0 to ICP3 read %0d %0d %0d %0d after reset, pump code follows the channel %0b, one write moves one register %0b",
                     seen[0], seen[1], seen[2], seen[3], own_code, written));
  endtask

  task automatic override_release();
    int   lock_cycles;
    logic ok;
    standin_defaults();
    power_up();
    write_reg(3'd7, {1'b0, 1'b1, 3'd5, 3'd4});
    wait_lock(4 * LOCK_BUDGET, lock_cycles);
    ok = (lock_cycles > 0) && (entries[ST_FREE] == 0) && (band == 3'd4) && (code == 3'd5)
      && outputs_running(3);
    report("override", ok, $sformatf("band %0d code %0d, lock in %0d cycles", band, code,
                                     lock_cycles));
    write_reg(3'd7, 8'h00);
  endtask

  // SEQUENCE
  // pg starts unknown and falls after time zero, so that the div domain is reset before div runs.
  initial begin
    #1;
    for (int channel = 3; channel >= 0; channel--) lock_from_power_good(channel);

    lock_from_power_good(3);
    aligned_edges();
    loss_after_lock();
    flags_while_missing();
    hold_request();
    channel_change(3, 1);
    run_cleared();

    half_count();
    final_half_count();
    free_running();
    pulled_divider();
    cal_fail_case();
    partial_pass_through();
    passing_run_0_5();
    loss_in_first_trial();
    loss_after_channel_change();
    override_release();
    output_enable();
    icp_registers();

    if (cases == 0) $display("SEQUENCE TEST FAIL: no case ran");
    else if (failures != 0) $display("SEQUENCE TEST FAIL: %0d of %0d cases failed", failures, cases);
    else $display("SEQUENCE TEST PASS: %0d cases", cases);
    $finish;
  end

  initial begin
    #400_000_000;
    $display("SEQUENCE TEST FAIL: time limit reached after %0d cases", cases);
    $finish;
  end

endmodule
