// ============================================================================
// unamux_cal_tb.sv     calibration sequence and SAR against a model
// ============================================================================

`timescale 1ns / 1ps

module unamux_cal_tb;

    // ------------------------------------------------------------------------
    // Timing of the sequencer as built
    // ------------------------------------------------------------------------

    localparam int  START_CYCLES   = 3;
    localparam int  PHASE_A_CYCLES = 2;
    localparam int  FINAL_CYCLES   = 3;
    localparam int  SYNC_CYCLES    = 2;
    localparam int  BIT_CYCLES     = PHASE_A_CYCLES + 2;
    localparam int  BITS_END       = START_CYCLES + 7 * BIT_CYCLES;
    localparam int  READY_CYCLES   = SYNC_CYCLES + BITS_END + FINAL_CYCLES;
    localparam int  BUDGET_CYCLES  = 40;
    localparam time PERIOD         = 1000;
    localparam time HALF           = PERIOD / 2;
    localparam int  SHOWN          = 60;

    logic       clk = 1'b0;
    logic       run_clock = 1'b1;
    logic       en = 1'b0;
    logic       por_n = 1'b0;
    logic       dec = 1'bx;
    logic [2:0] sel = 3'd2;

    wire [7:0] sw_on;
    wire       fb_on, short_on, cc_on, cac_rst, strobe, half, div_en, ready;
    wire [6:0] code;

    unamux_cal dut (.*);

    always #(HALF) if (run_clock) clk = ~clk;

    // ------------------------------------------------------------------------
    // Failure count
    // ------------------------------------------------------------------------

    int failures = 0;

    task automatic fail(string message);
        failures++;
        if (failures <= SHOWN)
            $display("FAIL at %0t: %s", $time, message);
        else if (failures == SHOWN + 1)
            $display("further failures are counted and not shown");
    endtask

    // ------------------------------------------------------------------------
    // Comparator
    // ------------------------------------------------------------------------
    // The decision is valid from just after the strobe rises until just after
    // it falls, and unknown otherwise, so a decision taken at any other moment
    // shows up as a wrong code.

    real ideal = 64.0;

    always @(posedge strobe) begin
        #5;
        if (half === 1'b1) dec = (real'(code) > ideal + 0.5);
        else               dec = (real'(code) > ideal);
    end

    always @(negedge strobe) begin
        #20 dec = 1'bx;
    end

    // ------------------------------------------------------------------------
    // Reference model of the sequence and the search
    // ------------------------------------------------------------------------
    // Steps count rising edges after the reset synchroniser has let go. Step 0
    // is START with the outputs still at reset, and the switches first move on
    // step 1. Within a bit, S_SHORT closes on the rising edge of cycle
    // PHASE_A_CYCLES and S_FB opens half a cycle later. The strobe rises on the
    // falling edge of the last cycle together with the opening of S_SHORT, and
    // S_FB closes on the next rising edge.

    wire        released = en & por_n;
    int         rises = 0;
    logic [6:0] model_code = 7'b1000000;
    logic [2:0] model_sel = 3'd0;

    function automatic int step_now();
        return rises - SYNC_CYCLES;
    endfunction

    function automatic bit searching();
        return released && step_now() >= 1;
    endfunction

    function automatic bit in_bits();
        return released && step_now() >= START_CYCLES && step_now() < BITS_END;
    endfunction

    always @(posedge clk or negedge released) begin : model
        int step, bit_number, index;

        if (!released) begin
            rises      = 0;
            model_code = 7'b1000000;
        end else begin
            rises++;
            step = rises - SYNC_CYCLES;

            if (step == START_CYCLES) begin
                model_sel  = sel;
                model_code = 7'b1000000;
            end else if (step > START_CYCLES && step <= BITS_END &&
                         (step - START_CYCLES) % BIT_CYCLES == 0) begin
                bit_number = (step - START_CYCLES) / BIT_CYCLES - 1;
                index      = 6 - bit_number;
                if (real'(model_code) > ideal + 0.5) model_code[index] = 1'b0;
                if (index > 0) model_code[index - 1] = 1'b1;
            end
        end
    end

    // outputs packed as {sw_on, fb_on, short_on, cc_on, cac_rst, strobe, half, div_en, ready, code}
    function automatic logic [22:0] expected_outputs(bit low_half);
        int         step = step_now();
        int         cycle;
        logic [7:0] switches = 8'd0;
        logic       feedback = 1'b0, shorted = 1'b0, reset_ac = 1'b0, strobed = 1'b0;
        logic       half_on = 1'b0, divider = 1'b0, done = 1'b0;

        if (released && step >= 1) begin
            switches = 8'd1 << sel;
            feedback = 1'b1;

            if (step < START_CYCLES) begin
                reset_ac = 1'b1;
                divider  = 1'b1;
            end else if (step < BITS_END) begin
                cycle    = (step - START_CYCLES) % BIT_CYCLES;
                switches = 8'd1 << model_sel;
                half_on  = 1'b1;
                divider  = 1'b1;
                feedback = !(cycle == PHASE_A_CYCLES && low_half) && cycle != PHASE_A_CYCLES + 1;
                shorted  = cycle == PHASE_A_CYCLES || (cycle == PHASE_A_CYCLES + 1 && !low_half);
                strobed  = cycle == PHASE_A_CYCLES + 1 && low_half;
                reset_ac = cycle < PHASE_A_CYCLES || (cycle == PHASE_A_CYCLES && !low_half);
            end else begin
                done = step >= BITS_END + FINAL_CYCLES;
            end
        end

        return {switches, feedback, shorted, feedback, reset_ac, strobed, half_on, divider, done,
                model_code};
    endfunction

    function automatic int rounded_code(real value);
        int result = $rtoi($floor(value + 0.5));
        if (result < 0)   result = 0;
        if (result > 127) result = 127;
        return result;
    endfunction

    // ------------------------------------------------------------------------
    // Cycle by cycle comparison
    // ------------------------------------------------------------------------

    wire [22:0] outputs = {sw_on, fb_on, short_on, cc_on, cac_rst, strobe, half, div_en, ready, code};

    task automatic compare(string when, logic [22:0] want);
        if (sw_on    !== want[22:15]) fail($sformatf("%s: sw_on %b, model %b", when, sw_on, want[22:15]));
        if (fb_on    !== want[14])    fail($sformatf("%s: fb_on %b, model %b", when, fb_on, want[14]));
        if (short_on !== want[13])    fail($sformatf("%s: short_on %b, model %b", when, short_on, want[13]));
        if (cc_on    !== want[12])    fail($sformatf("%s: cc_on %b, model %b", when, cc_on, want[12]));
        if (cac_rst  !== want[11])    fail($sformatf("%s: cac_rst %b, model %b", when, cac_rst, want[11]));
        if (strobe   !== want[10])    fail($sformatf("%s: strobe %b, model %b", when, strobe, want[10]));
        if (half     !== want[9])     fail($sformatf("%s: half %b, model %b", when, half, want[9]));
        if (div_en   !== want[8])     fail($sformatf("%s: div_en %b, model %b", when, div_en, want[8]));
        if (ready    !== want[7])     fail($sformatf("%s: ready %b, model %b", when, ready, want[7]));
        if (code     !== want[6:0])   fail($sformatf("%s: code %0d, model %0d", when, code, want[6:0]));
    endtask

    localparam logic [22:0] RESET_OUTPUTS = {8'd0, 8'b0000_0000, 7'b1000000};

    task automatic expect_reset(string when);
        compare(when, RESET_OUTPUTS);
    endtask

    bit checking = 1'b0;
    int samples = 0;

    always @(clk) begin
        #(HALF / 2);
        if (checking) begin
            samples++;
            compare($sformatf("step %0d, clock %b", step_now(), clk), expected_outputs(!clk));
        end
    end

    // ------------------------------------------------------------------------
    // Unknown outputs
    // ------------------------------------------------------------------------

    always @(outputs or checking) begin
        #0.001;
        if (checking && $isunknown(outputs)) fail($sformatf("unknown output %b", outputs));
    end

    // ------------------------------------------------------------------------
    // Switch order within a bit
    // ------------------------------------------------------------------------

    time fb_rise = 0, fb_fall = 0, short_rise = 0, short_fall = 0;
    time strobe_rise = 0, reset_fall = 0;
    int  strobes = 0;

    always @(posedge fb_on)    fb_rise     = $time;
    always @(negedge fb_on)    fb_fall     = $time;
    always @(posedge short_on) short_rise  = $time;
    always @(negedge short_on) short_fall  = $time;
    always @(posedge strobe)   strobe_rise = $time;
    always @(negedge cac_rst)  reset_fall  = $time;

    // phase-B entry: S_SHORT closes before S_FB opens, C_AC released with S_FB
    always @(negedge fb_on) begin : phase_b_entry
        time now;
        now = $time;
        #1;
        if (searching()) begin
            if (short_on !== 1'b1 || short_rise >= now)
                fail("S_FB opened before S_SHORT had closed");
            if (cac_rst !== 1'b0 || reset_fall != now)
                fail("C_AC was not released as S_FB opened");
        end
    end

    always @(posedge short_on) begin : short_closing
        time now;
        now = $time;
        #1;
        if (searching() && (fb_on !== 1'b1 || fb_rise >= now))
            fail("S_SHORT closed while S_FB was open");
    end

    // phase-A entry: S_SHORT opens after the strobe and before S_FB closes
    always @(negedge short_on) begin : short_opening
        time now;
        now = $time;
        #1;
        if (searching()) begin
            if (fb_on !== 1'b0)
                fail("S_SHORT opened while S_FB was closed");
            if (strobe_rise < fb_fall || strobe_rise > now)
                fail("S_SHORT opened before the strobe");
        end
    end

    always @(posedge fb_on) begin : phase_a_entry
        time now;
        now = $time;
        #1;
        if (searching() && step_now() > START_CYCLES) begin
            if (short_on !== 1'b0 || short_fall >= now)
                fail("S_FB closed before S_SHORT had opened");
            if (now - short_fall > HALF)
                fail($sformatf("INN floated for %0t before S_FB closed", now - short_fall));
            if (strobe_rise < fb_fall)
                fail("S_FB closed without a strobe in phase B");
        end
    end

    // INN may float only in the half cycle between S_SHORT and S_FB at phase-A entry
    always @(clk) begin
        #(HALF / 2);
        if (checking && searching() && fb_on === 1'b0 && short_on === 1'b0)
            if (short_fall < fb_fall || $time - short_fall >= HALF)
                fail("S_FB and S_SHORT both open outside the phase-A entry");
    end

    always @(fb_on or cc_on) begin
        #0.001;
        if (checking && cc_on !== fb_on) fail($sformatf("cc_on %b with fb_on %b", cc_on, fb_on));
    end

    // strobe in phase B, one cycle after S_FB opened, on the trial code
    always @(posedge strobe) begin : strobe_rising
        time now;
        now = $time;
        #1;
        if (!in_bits()) begin
            fail("strobe outside the bits");
        end else begin
            if (half !== 1'b1)                                 fail("half-LSB cell off at the strobe");
            if (fb_on !== 1'b0 || cc_on !== 1'b0)              fail("strobe with S_FB or Cc closed");
            if (cac_rst !== 1'b0)                              fail("strobe with C_AC held at VMID");
            if (short_on !== 1'b1 && short_fall != now)        fail("strobe after S_SHORT had opened");
            if (now - fb_fall != PERIOD)
                fail($sformatf("phase B lasted %0t before the strobe", now - fb_fall));
            if (strobes < 7 && code !== model_code)
                fail($sformatf("trial %0d: code %0d, model %0d", strobes, code, model_code));
            if ((step_now() - START_CYCLES) / BIT_CYCLES != strobes)
                fail($sformatf("strobe %0d in bit %0d", strobes, (step_now() - START_CYCLES) / BIT_CYCLES));
        end
        strobes++;
    end

    always @(negedge strobe) begin : strobe_falling
        time now;
        now = $time;
        #1;
        if (searching() && fb_rise > strobe_rise && fb_rise != now)
            fail("S_FB closed while the strobe was high");
    end

    // ------------------------------------------------------------------------
    // SEL held through the bits
    // ------------------------------------------------------------------------

    always @(sw_on) begin
        #0.001;
        if (checking && in_bits() && step_now() > START_CYCLES)
            fail($sformatf("sw_on moved to %b during the bits", sw_on));
    end

    // ------------------------------------------------------------------------
    // READY: cycle count, final code, end state
    // ------------------------------------------------------------------------

    int  ready_cycles = 0;
    int  searches = 0;
    bit  codes_seen [128];

    always @(posedge released) strobes = 0;

    always @(posedge ready) begin : ready_rising
        #1;
        if (!released) begin
            fail("READY with EN or POR low");
        end else begin
            searches++;
            if (rises > ready_cycles) ready_cycles = rises;
            if (rises != READY_CYCLES)
                fail($sformatf("READY after %0d cycles, model %0d", rises, READY_CYCLES));
            if (rises > BUDGET_CYCLES)
                fail($sformatf("READY after %0d cycles, over the %0d of the budget", rises, BUDGET_CYCLES));
            if (strobes != 7)
                fail($sformatf("%0d strobes in the search", strobes));
            if (int'(model_code) != rounded_code(ideal))
                fail($sformatf("reference search gave %0d for ideal %.2f, rounding gives %0d",
                               model_code, ideal, rounded_code(ideal)));
            if (code !== model_code)
                fail($sformatf("final code %0d, model %0d, ideal %.2f", code, model_code, ideal));
            if (half !== 1'b0)  fail("half-LSB cell on after the search");
            if (fb_on !== 1'b1) fail("S_FB open at READY");
            codes_seen[code] = 1'b1;
        end
    end

    always @(negedge ready) begin
        #1;
        if (released) fail("READY fell with EN and POR high");
    end

    // ------------------------------------------------------------------------
    // Stimulus helpers
    // ------------------------------------------------------------------------

    int  seed = 1357;
    time phases [8] = '{30, 130, 370, 470, 530, 630, 870, 970};

    // wait until the given time after a rising edge, running clock or not
    task automatic after_rise(time offset);
        time phase = ($time + HALF) % PERIOD;
        time delay = (offset > phase) ? offset - phase : PERIOD + offset - phase;
        #(delay);
    endtask

    task automatic wait_step(int step, bit low_half);
        time offset = low_half ? HALF + 130 : 130;
        int  cycles = 0;
        after_rise(offset);
        while (!(released && step_now() == step) && cycles < 2 * READY_CYCLES) begin
            after_rise(offset);
            cycles++;
        end
        if (cycles >= 2 * READY_CYCLES) fail($sformatf("step %0d never reached", step));
    endtask

    // Restart just before the edge that the stopped level would have taken
    // next, so rising edges stay on the same grid.
    task automatic resume_clock();
        after_rise(clk ? HALF - 20 : PERIOD - 20);
        run_clock = 1'b1;
    endtask

    function automatic time release_phase();
        return phases[$unsigned($random(seed)) % 8];
    endfunction

    function automatic real draw_ideal();
        return ($unsigned($random(seed)) % 13400) / 100.0 - 3.0;
    endfunction

    task automatic start_search(real value);
        after_rise(release_phase());
        en = 1'b0;
        #1 expect_reset("EN low");
        ideal = value;
        after_rise(PERIOD * 2 + release_phase());
        en = 1'b1;
    endtask

    // run to READY, SEL moved at times if asked, then SEL moved twice after READY
    task automatic finish_search(bit move_sel);
        int cycles = 0;
        while (ready !== 1'b1 && cycles < READY_CYCLES + 8) begin
            after_rise(370);
            if (move_sel && cycles % 3 == 1) sel = $random(seed);
            cycles++;
        end
        if (ready !== 1'b1) begin
            fail($sformatf("no READY %0d cycles after release", cycles));
        end else begin
            repeat (2) begin
                after_rise(630);
                sel = sel + 3'd3;
                #1 if (sw_on !== 8'd1 << sel)
                    fail($sformatf("sw_on %b after READY with SEL %0d", sw_on, sel));
            end
        end
    endtask

    task automatic search_by_en(real value, bit move_sel);
        start_search(value);
        finish_search(move_sel);
    endtask

    // ------------------------------------------------------------------------
    // Tests
    // ------------------------------------------------------------------------

    real ends [24] = '{-3.0, -0.7, -0.5, -0.3, 0.0, 0.2, 0.5, 0.8, 1.49, 31.5, 63.49, 63.5,
                       64.0, 64.51, 95.5, 125.6, 126.4, 126.5, 126.9, 127.0, 127.3, 127.6,
                       129.0, 131.0};

    // POR pulled low at the start, in phase B, at the last strobe and in the final step
    int  por_steps [4] = '{1, START_CYCLES + 2 * BIT_CYCLES + PHASE_A_CYCLES,
                           START_CYCLES + 6 * BIT_CYCLES + PHASE_A_CYCLES + 1, BITS_END + 1};
    bit  por_lows  [4] = '{1'b0, 1'b1, 1'b1, 1'b0};
    real por_ideals [4] = '{126.7, 0.4, 12.2, 99.8};

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // power-on with POR low, EN high before POR lets go
        #800 checking = 1'b1;
        expect_reset("power-on reset");
        #500 en = 1'b1;
        #10 expect_reset("EN high with POR low");
        ideal = 40.3;
        after_rise(PERIOD + 470);
        por_n = 1'b1;
        finish_search(1'b0);

        // the ends of the range, then seeded offsets
        foreach (ends[index]) search_by_en(ends[index], index % 2);
        repeat (40) search_by_en(draw_ideal(), $random(seed) & 1);

        // EN low with the clock stopped after READY
        after_rise(130);
        if (ready !== 1'b1) fail("no READY before the clock is stopped");
        run_clock = 1'b0;
        #700 en = 1'b0;
        #1 expect_reset("EN low with the clock stopped after READY");
        ideal = draw_ideal();
        #2000 en = 1'b1;
        #10 expect_reset("EN high again with the clock stopped");
        #2000 expect_reset("EN high with the clock still stopped");
        resume_clock();
        finish_search(1'b0);

        // EN low with the clock stopped during a strobe
        start_search(draw_ideal());
        wait_step(START_CYCLES + 3 * BIT_CYCLES + PHASE_A_CYCLES + 1, 1'b1);
        if (strobe !== 1'b1) fail("no strobe where the clock is stopped");
        run_clock = 1'b0;
        #200 en = 1'b0;
        #1 expect_reset("EN low with the clock stopped during a strobe");
        ideal = draw_ideal();
        #1000 en = 1'b1;
        #1000 resume_clock();

        // and again in phase A of a later bit
        wait_step(START_CYCLES + 5 * BIT_CYCLES + 1, 1'b0);
        if (fb_on !== 1'b1 || short_on !== 1'b0) fail("not in phase A where the clock is stopped");
        run_clock = 1'b0;
        #200 en = 1'b0;
        #1 expect_reset("EN low with the clock stopped in phase A");
        ideal = draw_ideal();
        #1000 en = 1'b1;
        #1000 resume_clock();
        finish_search(1'b1);

        // POR low during a search, then a new search
        for (int index = 0; index < 4; index++) begin
            start_search(draw_ideal());
            wait_step(por_steps[index], por_lows[index]);
            por_n = 1'b0;
            #1 expect_reset($sformatf("POR low at step %0d", por_steps[index]));
            ideal = por_ideals[index];
            #3000 after_rise(release_phase());
            por_n = 1'b1;
            finish_search(1'b0);
        end

        #3000;
        checking = 1'b0;
        begin
            int distinct;
            distinct = 0;
            foreach (codes_seen[index]) distinct += codes_seen[index];
            if (distinct < 40) fail($sformatf("only %0d distinct final codes", distinct));
        end
        if (!codes_seen[0] || !codes_seen[127]) fail("the ends of the code range were not reached");
        if (samples < 1000) fail($sformatf("only %0d samples compared", samples));

        $display("searches = %0d", searches);
        $display("samples_compared = %0d", samples);
        $display("ready_cycles = %0d", ready_cycles);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #20_000_000;
        $display("time-out before the end of the tests");
        $display("failures = %0d", failures + 1);
        $fatal(1);
    end

endmodule
