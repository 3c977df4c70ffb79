// ============================================================================
// unamux_cal_reset_tb.sv     reset from unknown state, EN held high
// ============================================================================

`timescale 1ns / 1ps

module unamux_cal_reset_tb;

    logic       clk = 1'b0;
    logic       run_clock = 1'b1;
    logic       en = 1'b1;
    logic       por_n = 1'b0;
    logic       dec;
    logic [2:0] sel = 3'd5;
    logic [15:0] lfsr = 16'hace1;

    wire [7:0] sw_on;
    wire       fb_on, short_on, cc_on, cac_rst, strobe, half, div_en, ready;
    wire [6:0] code;

    unamux_cal dut (.*);

    always #500 if (run_clock) clk = ~clk;

    // Decisions from a fixed LFSR, changed just after each strobe as the latch would
    always @(posedge strobe) begin
        #5 dec = lfsr[0];
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    end

    // ------------------------------------------------------------------------
    // Unknown outputs after reset
    // ------------------------------------------------------------------------

    int unknown = 0;
    int reset_failures = 0;
    int samples = 0;
    bit checking = 1'b0;
    wire [22:0] outputs = {sw_on, fb_on, short_on, cc_on, cac_rst, strobe, half, div_en, ready, code};

    always #100 if (checking) begin
        samples++;
        for (int index = 0; index < 23; index++)
            if ($isunknown(outputs[index])) unknown++;
    end

    task automatic expect_cleared(string what);
        if (ready !== 1'b0 || sw_on !== 8'd0 || fb_on !== 1'b0 || short_on !== 1'b0) begin
            reset_failures++;
            $display("reset failure: %s at %0t ns: ready %b sw_on %b fb_on %b short_on %b",
                     what, $time, ready, sw_on, fb_on, short_on);
        end
    endtask

    initial begin
        // power-on: every register starts unknown, POR holds reset
        #2300 checking = 1'b1;
        expect_cleared("power-on reset");
        #700 por_n = 1'b1;

        wait (ready === 1'b1);
        $display("ready_us = %0.2f", ($time - 3000) / 1000.0);

        // clock stopped after READY, then EN pulsed low
        #3200 run_clock = 1'b0;
        #2000 en = 1'b0;
        #1 expect_cleared("EN low with the clock stopped");
        #2000 en = 1'b1;
        #10 expect_cleared("EN high again with the clock stopped");
        run_clock = 1'b1;

        wait (ready === 1'b1);
        #5000 checking = 1'b0;
        $display("samples = %0d", samples);
        $display("reset_failures = %0d", reset_failures);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

    initial begin
        #200000 $display("time-out before READY");
        $fatal(1);
    end

endmodule
