// Loss-of-reference detector and hold sequence in the div domain.
module strobe_ref_monitor
  import strobe_pkg::*;
(
    input  logic div_clk,
    input  logic rst_n,
    input  logic ref_quarter,  // ref divided by four, ref domain
    input  logic ref_safe,     // ref-domain outputs parked, ref domain
    output logic loss,         // no ref/4 change for QUIET_CYCLES
    output logic parked,       // gate and pump off
    output logic hold_closed   // hold switches closed, gate in reset
);

  logic [2:0] quarter_sync;
  logic       change;
  logic [3:0] quiet;
  logic [3:0] quiet_next;
  logic       loss_next;
  logic [1:0] safe_sync;
  logic [1:0] park_timer;

  // REF/4 SYNCHRONISER AND CHANGE DETECT
  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) quarter_sync <= '0;
    else        quarter_sync <= {quarter_sync[1:0], ref_quarter};
  end

  assign change     = quarter_sync[2] ^ quarter_sync[1];
  assign quiet_next = change ? 4'd0 : (quiet == 4'(QUIET_CYCLES)) ? quiet : quiet + 1'b1;
  assign loss_next  = quiet_next == 4'(QUIET_CYCLES);

  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      quiet <= '0;
      loss  <= 1'b0;
    end else begin
      quiet <= quiet_next;
      loss  <= loss_next;
    end
  end

  // PARK
  // The park is kept until the ref domain has parked its own outputs, so that the sequencer and
  // not a returning ref decides whether the pump runs again.
  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) safe_sync <= 2'b11;
    else        safe_sync <= {safe_sync[0], ref_safe};
  end

  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      parked      <= 1'b0;
      park_timer  <= '0;
      hold_closed <= 1'b0;
    end else if (loss_next || (parked && !safe_sync[1])) begin
      parked <= 1'b1;
      if (parked) begin
        if (park_timer == 2'(HOLD_DELAY - 1)) hold_closed <= 1'b1;
        else                                   park_timer  <= park_timer + 1'b1;
      end
    end else begin
      parked      <= 1'b0;
      park_timer  <= '0;
      hold_closed <= 1'b0;
    end
  end

endmodule
