// ---------------------------------------------------------------------------
// gain_reg_tb.v   Icarus testbench of the gain register
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module gain_reg_tb;

    reg        clk     = 1'b0;
    reg        rst_n   = 1'b1;
    reg        we      = 1'b0;
    reg  [3:0] code_in = 4'd0;
    reg        pd_in   = 1'b0;
    wire [3:0] code;
    wire       pd;

    integer checks = 0;
    integer misses = 0;
    integer k;

    gain_reg dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .we      (we),
        .code_in (code_in),
        .pd_in   (pd_in),
        .code    (code),
        .pd      (pd)
    );

    // ------------------------------------------------------------ helpers --

    task expect(input [3:0] want_code, input want_pd, input [8*40-1:0] what);
        begin
            checks = checks + 1;
            if (code !== want_code || pd !== want_pd) begin
                misses = misses + 1;
                $display("gain_reg_tb: mismatch in %0s: CODE = %b, PD = %b, expected CODE = %b, PD = %b",
                         what, code, pd, want_code, want_pd);
            end
        end
    endtask

    task pulse;
        begin
            #10 clk = 1'b1;
            #10 clk = 1'b0;
            #10;
        end
    endtask

    task write(input [3:0] value, input power_down);
        begin
            code_in = value;
            pd_in   = power_down;
            we      = 1'b1;
            pulse;
            we      = 1'b0;
        end
    endtask

    // -------------------------------------------------------------- cases --

    initial begin
        // reset values, before any clock edge
        #5  rst_n = 1'b0;
        #5  expect(4'd8, 1'b1, "reset");
        pulse;
        expect(4'd8, 1'b1, "a clock edge in reset");
        rst_n = 1'b1;
        #10 expect(4'd8, 1'b1, "release of reset");

        // a write with enable
        write(4'd5, 1'b0);
        expect(4'd5, 1'b0, "a write with enable");

        // no change without enable
        code_in = 4'd10;
        pd_in   = 1'b1;
        we      = 1'b0;
        pulse;
        expect(4'd5, 1'b0, "a clock edge without enable");

        // each bit alone, then PD alone
        for (k = 0; k < 4; k = k + 1) begin
            write(4'd1 << k, 1'b0);
            expect(4'd1 << k, 1'b0, "a code bit alone");
        end
        write(4'd0, 1'b1);
        expect(4'd0, 1'b1, "PD alone");

        // every code in turn
        for (k = 0; k < 16; k = k + 1) begin
            write(k, 1'b0);
            expect(k, 1'b0, "a write of each code");
        end

        // Reset asserted while a write is enabled: the clock edge inside
        // reset must not load the data.
        code_in = 4'd3;
        pd_in   = 1'b0;
        we      = 1'b1;
        #5  rst_n = 1'b0;
        #5  clk = 1'b1;
        #1  expect(4'd8, 1'b1, "reset during a write");
        #9  clk = 1'b0;
        #5  rst_n = 1'b1;
        we = 1'b0;
        #10 expect(4'd8, 1'b1, "release of reset after a write");

        // the register writes again after that reset
        write(4'd3, 1'b0);
        expect(4'd3, 1'b0, "a write after reset");

        $display("gain_reg_tb: %0d checks, %0d mismatches", checks, misses);
        if (misses != 0)
            $fatal(1, "gain_reg_tb: the register failed %0d of %0d checks", misses, checks);
        $finish;
    end

endmodule
