// Register block of the control logic on the ref clock.
module strobe_regs
  import strobe_pkg::*;
(
    input  logic       clk,
    input  logic       rst_n,
    input  logic       loss_now,        // asserts asynchronously, releases on clk
    input  logic       reg_wr,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,
    input  logic       lock,
    input  logic       cal_fail,
    input  logic       holding,
    input  state_t     state,
    input  logic [2:0] band,
    input  logic [2:0] code,
    input  logic [1:0] active_channel,
    output logic [1:0] channel,
    output logic       run,
    output logic       hold_request,
    output logic       output_enable,
    output logic [3:0] icp,
    output logic [2:0] override_band,
    output logic [2:0] override_code,
    output logic       override_force,
    output logic       lor
);

  localparam logic [2:0] ADDR_CTRL     = 3'd0;
  localparam logic [2:0] ADDR_STATUS   = 3'd1;
  localparam logic [2:0] ADDR_RESULT   = 3'd2;
  localparam logic [2:0] ADDR_OVERRIDE = 3'd7;

  logic [3:0][3:0] icp_code;
  logic [1:0]      icp_index;
  logic            unused_write_bit;
  logic            flags_ready;
  logic            lor_flag;

  assign unused_write_bit = reg_wdata[7];

  // ICP0 sits at address 3
  assign icp_index = reg_addr[1:0] + 2'd1;

  // WRITES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      channel        <= RESET_CHANNEL;
      run            <= 1'b1;
      hold_request   <= 1'b0;
      output_enable  <= 1'b1;
      icp_code       <= {RESET_ICP3, RESET_ICP2, RESET_ICP1, RESET_ICP0};
      override_band  <= '0;
      override_code  <= '0;
      override_force <= 1'b0;
    end else if (reg_wr) begin
      case (reg_addr)
        ADDR_CTRL: begin
          channel       <= reg_wdata[1:0];
          run           <= reg_wdata[2];
          hold_request  <= reg_wdata[3];
          output_enable <= reg_wdata[4];
        end
        3'd3, 3'd4, 3'd5, 3'd6: icp_code[icp_index] <= reg_wdata[3:0];
        ADDR_OVERRIDE: begin
          override_band  <= reg_wdata[2:0];
          override_code  <= reg_wdata[5:3];
          override_force <= reg_wdata[6];
        end
        default: ;
      endcase
    end
  end

  assign icp = icp_code[active_channel];

  // LOSS OF REFERENCE FLAG
  // Set asynchronously so that it reads right while ref is missing, and cleared by writing 1.
  // loss_now is the only asynchronous control of the flag flop, and flags_ready clears it on the
  // first clock edge after reset.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) flags_ready <= 1'b0;
    else        flags_ready <= 1'b1;
  end

  always_ff @(posedge clk or posedge loss_now) begin
    if (loss_now) lor_flag <= 1'b1;
    else          lor_flag <= flags_ready && lor_flag
                           && !(reg_wr && (reg_addr == ADDR_STATUS) && reg_wdata[1]);
  end

  assign lor = flags_ready && lor_flag;

  // READS
  always_comb begin
    case (reg_addr)
      ADDR_CTRL:     reg_rdata = {3'b000, output_enable, hold_request, run, channel};
      ADDR_STATUS:   reg_rdata = {state, holding, cal_fail, lor, lock};
      ADDR_RESULT:   reg_rdata = {2'b00, code, band};
      ADDR_OVERRIDE: reg_rdata = {1'b0, override_force, override_code, override_band};
      default:       reg_rdata = {4'h0, icp_code[icp_index]};
    endcase
  end

endmodule
