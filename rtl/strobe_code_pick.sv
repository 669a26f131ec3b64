// Code acceptance and choice of the next code to count in one band.
module strobe_code_pick
  import strobe_pkg::*;
(
    input  logic [7:0][COUNT_WIDTH-1:0] counts,
    input  logic [7:0]                  known,
    input  logic [COUNT_WIDTH-1:0]      free_count,
    input  logic                        long_window,  // counts over 128 cycles
    input  logic [2:0]                  last_code,
    input  logic                        full_scan,
    output logic                        next_valid,
    output logic [2:0]                  next_code,
    output logic                        last_accepted,
    output logic                        run_found,
    output logic [2:0]                  run_middle
);

  logic [7:0]  accepted;
  logic [2:0]  centre;
  logic [2:0]  below;
  logic [2:0]  above;
  logic [3:0]  best_length;
  logic [2:0]  best_start;
  logic [13:0] pass_limit;   // quarter counts

  function automatic logic close(input logic [COUNT_WIDTH-1:0] a, input logic [COUNT_WIDTH-1:0] b);
    logic [COUNT_WIDTH:0] wide_a;
    logic [COUNT_WIDTH:0] wide_b;
    wide_a = {1'b0, a};
    wide_b = {1'b0, b};
    return (wide_a == wide_b) || (wide_a == wide_b + 1'b1) || (wide_b == wide_a + 1'b1);
  endfunction

  // A pass-through divider holds about twice the free count, so refuse 1.75 times it or more.
  // The free count is always taken over 64 cycles, so it is doubled against a 128-cycle count.
  assign pass_limit = (14'(free_count) * 14'd7) << long_window;

  // ACCEPTANCE (codes 0 and 7 have no outer neighbour and are never accepted)
  always_comb begin
    accepted = '0;
    for (int c = 1; c < 7; c++) begin
      accepted[c] = known[c-1] && known[c] && known[c+1]
                 && close(counts[c-1], counts[c]) && close(counts[c], counts[c+1])
                 && close(counts[c-1], counts[c+1])
                 && ({2'b00, counts[c], 2'b00} < pass_limit);
    end
  end

  // LONGEST ACCEPTED RUN, LOWEST ON A TIE
  always_comb begin
    logic [3:0] length;
    logic [2:0] start;
    length      = '0;
    start       = '0;
    best_length = '0;
    best_start  = '0;
    for (int c = 0; c < 8; c++) begin
      if (accepted[c]) begin
        if (length == 0) start = 3'(c);
        length = length + 1'b1;
        if (length > best_length) begin
          best_length = length;
          best_start  = start;
        end
      end else begin
        length = '0;
      end
    end
  end

  assign run_found  = best_length != 0;
  assign run_middle = best_start + 3'((best_length - 1'b1) >> 1);

  // NEXT CODE
  // A later trial counts the last accepted code and its two neighbours first, then any code left.
  assign centre = (last_code == 3'd0) ? 3'd1 : (last_code == 3'd7) ? 3'd6 : last_code;
  assign below  = centre - 1'b1;
  assign above  = centre + 1'b1;

  assign last_accepted = !full_scan && accepted[centre];

  always_comb begin
    next_valid = 1'b0;
    next_code  = '0;
    if (!full_scan && !known[below]) begin
      next_valid = 1'b1;
      next_code  = below;
    end else if (!full_scan && !known[centre]) begin
      next_valid = 1'b1;
      next_code  = centre;
    end else if (!full_scan && !known[above]) begin
      next_valid = 1'b1;
      next_code  = above;
    end else begin
      for (int c = 7; c >= 0; c--) begin
        if (!known[c]) begin
          next_valid = 1'b1;
          next_code  = 3'(c);
        end
      end
    end
  end

endmodule
