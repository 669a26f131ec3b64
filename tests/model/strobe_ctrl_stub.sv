// Stand-in for strobe_ctrl that presets each channel's codes and declares lock after 1000 cycles.
module strobe_ctrl (
    input  logic       pg,  input logic ref_clk, input logic div_clk,
    input  logic       reg_wr, input logic [2:0] reg_addr, input logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,
    output logic [2:0] band, output logic [2:0] code, output logic inj_en,
    output logic [1:0] mod,  output logic [3:0] icp,  output logic pump_en,
    output logic       hold, output logic [3:0] seg,  output logic gate_en, output logic gate_rst_n,
    output logic       lock, output logic lor, output logic cal_fail);

    logic [7:0]  ctrl;
    logic [10:0] cycles;
    logic [7:0]  div_count;

    // REF DOMAIN
    always_ff @(posedge ref_clk or negedge pg) begin
        if (!pg) begin
            ctrl   <= 8'h17;
            cycles <= '0;
        end else begin
            if (reg_wr && reg_addr == 3'd0) ctrl <= reg_wdata;
            if (cycles != '1) cycles <= cycles + 11'd1;
        end
    end

    // DIV DOMAIN
    always_ff @(posedge div_clk or negedge pg) begin
        if (!pg) div_count <= '0;
        else div_count <= div_count + 8'd1;
    end

    // OUTPUTS
    always_comb begin
        case (ctrl[1:0])
            2'd0: band = 3'd0;
            2'd1: band = 3'd2;
            2'd2: band = 3'd4;
            default: band = 3'd5;
        endcase
    end
    assign code       = 3'd3;
    assign mod        = ctrl[1:0];
    assign icp        = 4'd8;
    assign inj_en     = 1'b1;
    assign seg        = cycles >= 11'd64 ? 4'hf : cycles >= 11'd48 ? 4'h7 : cycles >= 11'd32 ? 4'h3 : cycles >= 11'd16 ? 4'h1 : 4'h0;
    assign hold       = cycles < 11'd128;
    assign pump_en    = !hold;
    assign gate_en    = ctrl[4];
    assign gate_rst_n = pg;
    assign lock       = cycles >= 11'd1000;
    assign lor        = 1'b0;
    assign cal_fail   = 1'b0;
    assign reg_rdata  = reg_addr == 3'd0 ? ctrl : div_count;
endmodule
