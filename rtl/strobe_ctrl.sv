// Control logic of the nova-strobe clock generator.
module strobe_ctrl
  import strobe_pkg::*;
(
    input  logic       pg,          // power-good, asynchronous, active high
    input  logic       ref_clk,     // 400 MHz reference
    input  logic       div_clk,     // divided ring clock from the TSPC, 400 MHz in lock
    input  logic       reg_wr,      // register write strobe, ref domain
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,   // combinational read of reg_addr
    output logic [2:0] band,        // ring and ILFD band, 0 slowest
    output logic [2:0] code,        // ILFD trim code
    output logic       inj_en,      // ILFD injection enable
    output logic [1:0] mod,         // TSPC modulus 5 + mod, equal to the channel
    output logic [3:0] icp,         // pump current, 2 uA a step
    output logic       pump_en,
    output logic       hold,        // ties VCTRL to VMID and shorts R
    output logic [3:0] seg,         // regulator pass segments
    output logic       gate_en,     // output gate enable, synchronised inside strobe_gate
    output logic       gate_rst_n,  // output gate reset, holds ck_out low
    output logic       lock,
    output logic       lor,
    output logic       cal_fail
);

  logic                   ref_rst_n;
  logic                   div_rst_n;
  logic [1:0]             quarter;
  logic [COUNT_WIDTH-1:0] gray;
  logic [COUNT_WIDTH-1:0] sample;
  logic                   loss;
  logic                   loss_released;
  logic                   loss_now;
  logic                   loss_held_n;
  logic                   parked;
  logic                   hold_closed;

  logic [1:0]             channel;
  logic                   run;
  logic                   hold_request;
  logic                   output_enable;
  logic [2:0]             override_band;
  logic [2:0]             override_code;
  logic                   override_force;

  state_t                 state;
  logic                   pump_ref;
  logic                   hold_ref;
  logic                   gate_en_ref;
  logic                   gate_rst_n_ref;
  logic                   safe;
  logic                   holding;

  // RESETS
  strobe_reset_sync ref_reset (.clk(ref_clk), .arst_n(pg), .rst_n(ref_rst_n));
  strobe_reset_sync div_reset (.clk(div_clk), .arst_n(pg), .rst_n(div_rst_n));

  // DIV COUNT
  strobe_gray_count gray_count (.div_clk(div_clk), .rst_n(div_rst_n), .gray(gray));

  strobe_count_sample count_sample (
      .ref_clk(ref_clk),
      .rst_n  (ref_rst_n),
      .gray   (gray),
      .count  (sample)
  );

  // LOSS OF REFERENCE
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) quarter <= '0;
    else            quarter <= quarter + 1'b1;
  end

  strobe_ref_monitor ref_monitor (
      .div_clk    (div_clk),
      .rst_n      (div_rst_n),
      .ref_quarter(quarter[1]),
      .ref_safe   (safe),
      .loss       (loss),
      .parked     (parked),
      .hold_closed(hold_closed)
  );

  // The div-domain flag reaches lock and lor at once and is released two ref edges after it drops.
  strobe_reset_sync loss_sync (.clk(ref_clk), .arst_n(!loss), .rst_n(loss_released));

  assign loss_now = !loss_released;

  // A second copy is sampled by the sequencer, so that no net is both an asynchronous control
  // and synchronous data.
  strobe_reset_sync loss_copy (.clk(ref_clk), .arst_n(!loss), .rst_n(loss_held_n));

  // SEQUENCER AND REGISTERS
  strobe_seq sequencer (
      .clk           (ref_clk),
      .rst_n         (ref_rst_n),
      .loss_now      (loss_now),
      .loss_held     (!loss_held_n),
      .sample        (sample),
      .channel       (channel),
      .run           (run),
      .hold_request  (hold_request),
      .output_enable (output_enable),
      .override_band (override_band),
      .override_code (override_code),
      .override_force(override_force),
      .band          (band),
      .code          (code),
      .inj_en        (inj_en),
      .active_channel(mod),
      .pump_en       (pump_ref),
      .hold          (hold_ref),
      .gate_en       (gate_en_ref),
      .gate_rst_n    (gate_rst_n_ref),
      .seg           (seg),
      .lock          (lock),
      .cal_fail      (cal_fail),
      .state         (state),
      .safe          (safe)
  );

  assign holding = (state == ST_HOLD) || (state == ST_LOST) || hold_closed;

  strobe_regs registers (
      .clk           (ref_clk),
      .rst_n         (ref_rst_n),
      .loss_now      (loss_now),
      .reg_wr        (reg_wr),
      .reg_addr      (reg_addr),
      .reg_wdata     (reg_wdata),
      .reg_rdata     (reg_rdata),
      .lock          (lock),
      .cal_fail      (cal_fail),
      .holding       (holding),
      .state         (state),
      .band          (band),
      .code          (code),
      .active_channel(mod),
      .channel       (channel),
      .run           (run),
      .hold_request  (hold_request),
      .output_enable (output_enable),
      .icp           (icp),
      .override_band (override_band),
      .override_code (override_code),
      .override_force(override_force),
      .lor           (lor)
  );

  // OUTPUT PARK FROM THE DIV DOMAIN
  // While ref is missing the ref-domain outputs are frozen, so the div domain overrides them.
  assign pump_en    = pump_ref && !parked;
  assign gate_en    = gate_en_ref && !parked;
  assign hold       = hold_ref || hold_closed;
  assign gate_rst_n = gate_rst_n_ref && !hold_closed;

endmodule
