// Self-checking bench of lawtune_sar around a behavioural resonator and comparator.
// The resonator's centre frequency follows the DAC current as fc = scale (13 + code + 0.46 half)^0.45,
// 1.22 times higher with the coarse slice on (range H), a fit to the sweep bench on the extracted
// core. The comparator says dec = 1 when fc lies at or above 20 MHz, or follows a case's own rule
// (stuck, tied, no tone). Every failed check prints a line; the last line is "failures = N".
`timescale 1ns / 1ps
module lawtune_sar_tb;

    localparam real TARGET_MHZ  = 20.0;
    localparam int  COARSE_CODE = 20;
    localparam int  CYCLES_DONE = 188;

    logic       clk;
    logic       rst_n;
    logic       dec;
    logic [5:0] code;
    logic       coarse, half, cal_en, done;

    lawtune_sar dut (.clk(clk), .rst_n(rst_n), .dec(dec), .code(code), .coarse(coarse),
                     .half(half), .cal_en(cal_en), .done(done));

    always #25 clk = ~clk;

    int  failures = 0;
    // comparator rule: 0 resonator, 1 stuck at 0, 2 stuck at 1, 3 toggling every cycle
    int  rule = 0;
    real scale = 1.0;
    bit  toggle;

    function automatic real fc_mhz(real s, bit c, logic [5:0] cd, bit h);
        real units = 13.0 + real'(cd) + (h ? 0.46 : 0.0);
        return s * (c ? 1.22 : 1.0) * (units ** 0.45);
    endfunction

    // the comparator decides on the rising edge, its output settles before the falling edge
    always @(posedge clk) begin
        toggle <= ~toggle;
        #3;
        unique case (rule)
            0: dec <= fc_mhz(scale, coarse, code, half) >= TARGET_MHZ;
            1: dec <= 1'b0;
            2: dec <= 1'b1;
            default: dec <= toggle;
        endcase
    end

    task automatic fail(string what);
        failures++;
        $display("FAIL %s (rule %0d, scale %0.4f): coarse %0d code %0d half %0d cal_en %0d done %0d",
                 what, rule, scale, coarse, code, half, cal_en, done);
    endtask

    // release reset just after a rising edge, count falling edges to done
    task automatic run();
        int edges = 0;
        @(posedge clk);
        #1 rst_n = 1'b1;
        while (!done && edges < CYCLES_DONE + 10) begin
            @(negedge clk);
            edges++;
            #1;
            if (edges < CYCLES_DONE && (done || !cal_en || half)) fail("done, cal_en or half before the end");
        end
        if (edges != CYCLES_DONE) fail($sformatf("done after %0d falling edges", edges));
        if (cal_en || !half) fail("cal_en or half wrong after done");
        // outputs hold after done
        begin
            logic [5:0] held_code = code;
            logic       held_coarse = coarse;
            repeat (20) begin
                @(negedge clk);
                #1;
                if (code != held_code || coarse != held_coarse || !done) fail("setting moved after done");
            end
        end
    endtask

    task automatic reset_now();
        #7 rst_n = 1'b0;
        #1;
        if (code != 6'd32 || coarse != 1'b1 || half != 1'b1 || cal_en || done) fail("reset setting");
        repeat (3) @(posedge clk);
    endtask

    // the setting a search must find: the vote on the coarse bit, then the largest code of that
    // range whose fc (half off) lies below the target
    task automatic check_found(string name);
        bit want_coarse = fc_mhz(scale, 1'b1, 6'(COARSE_CODE), 1'b0) < TARGET_MHZ;
        int want_code = 0;
        for (int c = 0; c < 64; c++)
            if (fc_mhz(scale, want_coarse, 6'(c), 1'b0) < TARGET_MHZ) want_code = c;
        if (coarse != want_coarse || code != 6'(want_code))
            fail($sformatf("%s: found %0d, %0d, expected %0d, %0d", name, coarse, code, want_coarse, want_code));
    endtask

    int lowest = 64;
    int highest = -1;

    initial begin
        clk = 1'b0;
        rst_n = 1'b1;
        dec = 1'b0;
        toggle = 1'b0;
        reset_now();

        // targets across the whole span of the corners (fc at range L, code 32, from 14 to 26
        // MHz) and so across the coarse boundary; every found code must lie in 8 to 56
        for (int k = 0; k <= 240; k++) begin
            rule = 0;
            scale = (14.0 + 12.0 * k / 240.0) / ((13.0 + 32.0) ** 0.45);
            run();
            check_found($sformatf("span %0d", k));
            if (int'(code) < 8 || int'(code) > 56) fail($sformatf("found code %0d outside 8 to 56", code));
            if (int'(code) < lowest) lowest = int'(code);
            if (int'(code) > highest) highest = int'(code);
            // the result with the half cell on rounds to within one step of the target
            if (fc_mhz(scale, coarse, code, 1'b1) < TARGET_MHZ * 0.97 || fc_mhz(scale, coarse, code, 1'b1) > TARGET_MHZ * 1.03)
                fail("half-cell result off by more than 3 %");
            reset_now();
        end
        $display("span: found codes %0d to %0d", lowest, highest);

        // the two sides of the coarse boundary
        rule = 0;
        scale = TARGET_MHZ / (1.22 * ((13.0 + COARSE_CODE) ** 0.45)) * 1.0005;
        run();
        check_found("just above the boundary");
        if (coarse) fail("range H kept just above the boundary");
        reset_now();
        scale = TARGET_MHZ / (1.22 * ((13.0 + COARSE_CODE) ** 0.45)) * 0.9995;
        run();
        check_found("just below the boundary");
        if (!coarse) fail("range H lost just below the boundary");
        reset_now();

        // stuck dec and no tone (the comparator holds one answer)
        rule = 1;
        run();
        if (!coarse || code != 6'd63) fail("dec stuck at 0 must end at range H, code 63");
        reset_now();
        rule = 2;
        run();
        if (coarse || code != 6'd0) fail("dec stuck at 1 must end at range L, code 0");
        reset_now();

        // ties: dec toggles every cycle, every vote is 4 to 4 and clears its bit
        rule = 3;
        run();
        if (coarse || code != 6'd0) fail("ties must clear every bit");
        reset_now();

        // reset in the middle of a search, then a whole search again
        rule = 0;
        scale = 19.0 / ((13.0 + 32.0) ** 0.45);
        @(posedge clk);
        #1 rst_n = 1'b1;
        repeat (100) @(negedge clk);
        reset_now();
        run();
        check_found("after a reset in the middle of a search");
        reset_now();

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
