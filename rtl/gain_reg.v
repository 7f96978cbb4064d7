// ---------------------------------------------------------------------------
// gain_reg.v   gain code and power-down register
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module gain_reg (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       we,
    input  wire [3:0] code_in,
    input  wire       pd_in,
    output reg  [3:0] code,
    output reg        pd
);

    // The block starts powered down at mid code, so reset is asynchronous:
    // the amplifier is off before the first clock edge arrives.
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code <= 4'd8;
            pd   <= 1'b1;
        end else if (we) begin
            code <= code_in;
            pd   <= pd_in;
        end
    end

endmodule
