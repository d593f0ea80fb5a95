// Reset test of lawtune_sar in Icarus, whose 4-state logic starts every flop unknown: after reset
// is asserted, and at every falling edge of a whole search after its release, no output bit may
// be unknown. The last line is "unknown_outputs = N", the unknown bits seen.
`timescale 1ns / 1ps
module lawtune_sar_reset_tb;

    logic       clk;
    logic       rst_n;
    logic       dec;
    logic [5:0] code;
    logic       coarse, half, cal_en, done;
    integer     unknown;

    lawtune_sar dut (.clk(clk), .rst_n(rst_n), .dec(dec), .code(code), .coarse(coarse),
                     .half(half), .cal_en(cal_en), .done(done));

    always #25 clk = ~clk;

    wire [9:0] outputs = {done, cal_en, half, coarse, code};

    task check(input [8*24-1:0] when);
        integer bits;
        begin
            bits = 0;
            for (integer k = 0; k < 10; k = k + 1)
                if ($isunknown(outputs[k])) bits = bits + 1;
            if (bits != 0) $display("unknown bits %0d %0s at %0t: %b", bits, when, $time, outputs);
            unknown = unknown + bits;
        end
    endtask

    initial begin
        unknown = 0;
        clk = 1'b0;
        dec = 1'b0;
        // power-up: reset released, flops unknown; then reset asserted without a clock edge
        rst_n = 1'b1;
        #10 rst_n = 1'b0;
        #1 check("reset, no clock edge");
        repeat (2) @(negedge clk);
        #1 check("reset, clocked");
        @(posedge clk);
        #1 rst_n = 1'b1;
        // dec follows the clock count, so bits are both kept and cleared
        repeat (200) begin
            @(negedge clk);
            #1 check("search and done");
            dec = ~dec;
        end
        if (done !== 1'b1) begin
            $display("done not reached");
            unknown = unknown + 1;
        end
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
