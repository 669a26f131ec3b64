// Falling-edge sample of the div Gray count, converted to binary.
module strobe_count_sample
  import strobe_pkg::*;
(
    input  logic                   ref_clk,
    input  logic                   rst_n,
    input  logic [COUNT_WIDTH-1:0] gray,
    output logic [COUNT_WIDTH-1:0] count
);

  logic [COUNT_WIDTH-1:0] first;
  logic [COUNT_WIDTH-1:0] second;

  // In lock div rises with ref, so the falling edge is half a period from every div edge.
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      first  <= '0;
      second <= '0;
    end else begin
      first  <= gray;
      second <= first;
    end
  end

  function automatic logic [COUNT_WIDTH-1:0] to_binary(input logic [COUNT_WIDTH-1:0] gray_code);
    logic [COUNT_WIDTH-1:0] binary;
    binary[COUNT_WIDTH-1] = gray_code[COUNT_WIDTH-1];
    for (int i = COUNT_WIDTH - 2; i >= 0; i--) binary[i] = binary[i+1] ^ gray_code[i];
    return binary;
  endfunction

  assign count = to_binary(second);

endmodule
