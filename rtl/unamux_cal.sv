// ============================================================================
// unamux_cal.sv     offset calibration sequencer and SAR
// ============================================================================

`timescale 1ns / 1ps

module unamux_cal #(
    parameter int START_CYCLES   = 3,   // follow mode after reset release
    parameter int PHASE_A_CYCLES = 2,   // closed loop before S_SHORT closes
    parameter int FINAL_CYCLES   = 3    // settling on the final code before READY
) (
    input  logic       clk,
    input  logic       en,
    input  logic       por_n,
    input  logic       dec,
    input  logic [2:0] sel,
    output logic [7:0] sw_on,
    output logic       fb_on,
    output logic       short_on,
    output logic       cc_on,
    output logic       cac_rst,
    output logic       strobe,
    output logic       half,
    output logic       div_en,
    output logic       ready,
    output logic [6:0] code
);

    localparam int BIT_CYCLES = PHASE_A_CYCLES + 2;
    localparam int COUNT_BITS = 4;

    typedef enum logic [2:0] {
        START,
        BITS,
        FINAL,
        RUN
    } state_t;

    // ------------------------------------------------------------------------
    // Clock gate
    // ------------------------------------------------------------------------
    // The kit's gating cell stops every register once READY is high, after
    // the falling edge that follows the rising edge into RUN. EN low and the
    // power-on reset clear the state asynchronously, which opens the gate for
    // the next calibration.

    state_t state;
    logic   running;
    logic   gclk;

    assign running = (state != RUN);

    sg13g2_lgcp_1 clock_gate (
        .GCLK (gclk),
        .CLK  (clk),
        .GATE (running)
    );

    // ------------------------------------------------------------------------
    // Reset: asserted at once, released on a clock edge
    // ------------------------------------------------------------------------

    logic arst_n;
    logic [1:0] sync;
    logic rst_n;

    assign arst_n = en & por_n;

    always_ff @(posedge gclk or negedge arst_n) begin
        if (!arst_n) sync <= 2'b00;
        else         sync <= {sync[0], 1'b1};
    end

    assign rst_n = sync[1] & arst_n;

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    state_t                state_next;
    logic [COUNT_BITS-1:0] count, count_next;
    logic [2:0]            bit_index, bit_next;
    logic [2:0]            sel_held, sel_next;
    logic [6:0]            trial, trial_next;
    logic                  last_count;

    always_comb begin
        case (state)
            START:   last_count = (count == COUNT_BITS'(START_CYCLES - 1));
            BITS:    last_count = (count == COUNT_BITS'(BIT_CYCLES - 1));
            FINAL:   last_count = (count == COUNT_BITS'(FINAL_CYCLES - 1));
            default: last_count = 1'b1;
        endcase
    end

    always_comb begin
        state_next = state;
        count_next = count + 1'b1;
        bit_next   = bit_index;
        sel_next   = sel_held;
        trial_next = trial;

        case (state)
            START: begin
                if (last_count) begin
                    state_next = BITS;
                    count_next = '0;
                    bit_next   = 3'd6;
                    sel_next   = sel;
                    trial_next = 7'b1000000;
                end
            end

            // A decision of 1 means OUT rose in phase B: the trial code is
            // too high, so its bit is cleared.
            BITS: begin
                if (last_count) begin
                    count_next = '0;
                    if (dec) trial_next[bit_index] = 1'b0;
                    if (bit_index == 3'd0) begin
                        state_next = FINAL;
                    end else begin
                        bit_next               = bit_index - 1'b1;
                        trial_next[bit_next]   = 1'b1;
                    end
                end
            end

            FINAL: begin
                if (last_count) state_next = RUN;
            end

            default: begin
                state_next = RUN;
                count_next = count;
            end
        endcase
    end

    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= START;
            count     <= '0;
            bit_index <= 3'd6;
            sel_held  <= 3'd0;
            trial     <= 7'b1000000;
        end else begin
            state     <= state_next;
            count     <= count_next;
            bit_index <= bit_next;
            sel_held  <= sel_next;
            trial     <= trial_next;
        end
    end

    // ------------------------------------------------------------------------
    // Switch phases within a bit
    // ------------------------------------------------------------------------
    // A switch that moves on both edges is the AND of a rising-edge and a
    // falling-edge register that never change together, so it cannot glitch.
    // Cycle k of a bit starts at its k-th rising edge.

    logic active, closed_rise, short_rise, strobe_rise, reset_rise;
    logic closed_fall, strobe_fall;
    logic bits_next;

    assign bits_next = (state_next == BITS);

    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            active      <= 1'b0;
            closed_rise <= 1'b0;
            short_rise  <= 1'b0;
            strobe_rise <= 1'b0;
            reset_rise  <= 1'b0;
        end else begin
            active      <= 1'b1;
            closed_rise <= !(bits_next && count_next > COUNT_BITS'(PHASE_A_CYCLES));
            short_rise  <= bits_next && count_next >= COUNT_BITS'(PHASE_A_CYCLES);
            strobe_rise <= bits_next && count_next == COUNT_BITS'(PHASE_A_CYCLES + 1);
            reset_rise  <= (state_next == START) || bits_next && count_next <= COUNT_BITS'(PHASE_A_CYCLES);
        end
    end

    always_ff @(negedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            closed_fall <= 1'b0;
            strobe_fall <= 1'b0;
        end else begin
            closed_fall <= (state == BITS) && count == COUNT_BITS'(PHASE_A_CYCLES);
            strobe_fall <= (state == BITS) && count == COUNT_BITS'(PHASE_A_CYCLES + 1);
        end
    end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------

    logic calibrating;
    logic [2:0] channel;

    // SEL is held through the bits only. The live SEL is applied again from
    // the final step on, so OUT settles on the channel selected at READY.
    assign calibrating = (state == START) || (state == BITS);
    assign channel     = (state == BITS) ? sel_held : sel;

    assign fb_on    = closed_rise & ~closed_fall;
    assign cc_on    = closed_rise & ~closed_fall;
    assign cac_rst  = reset_rise & ~closed_fall;
    // S_SHORT opens on the strobe's own edge, not half a cycle later. The
    // comparator decides in about 1.2 ns, before the switch's level shifter
    // moves (about 3 ns); a further half cycle a bit would give 43 cycles.
    assign short_on = short_rise & ~strobe_fall;
    assign strobe   = strobe_rise & strobe_fall;
    assign half     = (state == BITS);
    assign div_en   = active & calibrating;
    assign ready    = (state == RUN);
    assign code     = trial;
    assign sw_on    = active ? (8'd1 << channel) : 8'd0;

endmodule
