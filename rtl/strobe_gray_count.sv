// Free-running Gray count of div cycles for sampling in the ref domain.
module strobe_gray_count
  import strobe_pkg::*;
(
    input  logic                   div_clk,
    input  logic                   rst_n,
    output logic [COUNT_WIDTH-1:0] gray
);

  logic [COUNT_WIDTH-1:0] binary;
  logic [COUNT_WIDTH-1:0] binary_next;

  assign binary_next = binary + 1'b1;

  // Only the Gray register may leave the domain, so that a sample is off by one count at most.
  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end
  end

endmodule
