// Behavioural ring, ILFD and TSPC that give strobe_ctrl a div clock.
`timescale 1ps / 1fs

module divider_standin (
    input  logic       ref_clk,
    input  logic       ref_running,
    input  logic [2:0] band,
    input  logic [2:0] code,
    input  logic       inj_en,
    input  logic [1:0] mod,
    input  logic       pump_en,
    input  logic       hold,
    input  logic [3:0] seg,
    output logic       div_clk
);

  // RING AND ILFD TABLE
  real    ring_ghz [8] = '{3.0, 3.6, 4.32, 5.184, 6.2208, 7.46496, 8.957952, 10.7495424};
  real    reach_low = 0.75;    // loop range about the held frequency
  real    reach_high = 1.30;
  real    ilfd_skew = 1.0;     // ILFD free frequency over half the ring at code 4
  real    code_step = 0.04;
  real    lock_low = 0.80;     // input over twice the free frequency
  real    lock_high = 1.20;
  real    below_pull = 1.0;    // share of the free offset from half the ring kept below range
  int     settle_cycles = 320; // release to phase lock
  int     align_spread = 0;    // lock edge scatter about ref, ps
  logic   dead = 1'b0;         // ring stopped

  logic   phase_locked = 1'b0;
  int     released_cycles = 0;
  real    ring_now = 0.0;
  real    div_ghz = 0.0;

  // ILFD STATES
  function automatic real ilfd_free(input int band_index, input int code_value);
    return ring_ghz[band_index] / 2.0 * ilfd_skew * (1.0 + code_step * (code_value - 4));
  endfunction

  function automatic real ilfd_ratio(input int band_index, input int code_value);
    return (ring_ghz[band_index] / 2.0) / ilfd_free(band_index, code_value);
  endfunction

  // The ILFD follows VREG with the ring, so its state is set by the held ratio.
  function automatic real ilfd_out(input real ring, input int band_index, input int code_value,
                                   input logic injected);
    real ratio;
    real free;
    free  = ilfd_free(band_index, code_value) * ring / ring_ghz[band_index];
    ratio = ilfd_ratio(band_index, code_value);
    if (!injected)            return free;
    if (ratio > lock_high)    return ring;
    if (ratio < lock_low)     return ring / 2.0 + below_pull * (free - ring / 2.0);
    return ring / 2.0;
  endfunction

  function automatic logic dividing(input int band_index, input int code_value);
    real ratio;
    ratio = ilfd_ratio(band_index, code_value);
    return (ratio >= lock_low) && (ratio <= lock_high);
  endfunction

  function automatic logic reachable(input int band_index, input int code_value,
                                     input int modulus);
    real needed;
    needed = 0.4 * (5 + modulus) * (dividing(band_index, code_value) ? 2.0 : 1.0);
    return (needed >= reach_low * ring_ghz[band_index])
        && (needed <= reach_high * ring_ghz[band_index]);
  endfunction

  // LOOP
  always @(posedge ref_clk) begin
    if (!hold && pump_en && ref_running) released_cycles <= released_cycles + 1;
    else                                 released_cycles <= 0;
  end

  always_comb begin
    phase_locked = ref_running && !hold && pump_en && !dead && (seg == 4'hF)
                && (released_cycles >= settle_cycles) && reachable(band, code, mod);
  end

  always @(dead, seg, hold, phase_locked, band, code, mod, inj_en) begin
    if (dead || (seg == 4'h0)) ring_now = 0.0;
    else if (hold)             ring_now = ring_ghz[band];
    else if (phase_locked)     ring_now = 0.4 * (5 + mod) * (dividing(band, code) ? 2.0 : 1.0);
    div_ghz = (ring_now == 0.0) ? 0.0 : ilfd_out(ring_now, band, code, inj_en) / (5 + mod);
  end

  // DIV CLOCK
  initial div_clk = 1'b0;

  always @(ref_clk) begin
    if (phase_locked) begin
      if (align_spread == 0) div_clk <= #1 ref_clk;
      else div_clk <= #(2500 - align_spread + $urandom_range(2 * align_spread, 0)) ref_clk;
    end
  end

  initial begin
    forever begin
      if (phase_locked || (div_ghz == 0.0)) begin
        #100;
      end else begin
        #(500.0 / div_ghz);
        if (!phase_locked) div_clk = !div_clk;
      end
    end
  end

endmodule
