// ============================================================================
// unamux_cal_cosim.sv     d_cosim wrapper with one vector each way
// ============================================================================

`timescale 1ns / 1ps

module unamux_cal_cosim (
    input  logic [6:0]  inputs,
    output logic [22:0] outputs
);

    // inputs:  clk en por_n dec sel2 sel1 sel0
    // outputs: sw_on7..0 fb_on short_on cc_on cac_rst strobe half div_en ready code6..0
    unamux_cal cal (
        .clk      (inputs[6]),
        .en       (inputs[5]),
        .por_n    (inputs[4]),
        .dec      (inputs[3]),
        .sel      (inputs[2:0]),
        .sw_on    (outputs[22:15]),
        .fb_on    (outputs[14]),
        .short_on (outputs[13]),
        .cc_on    (outputs[12]),
        .cac_rst  (outputs[11]),
        .strobe   (outputs[10]),
        .half     (outputs[9]),
        .div_en   (outputs[8]),
        .ready    (outputs[7]),
        .code     (outputs[6:0])
    );

endmodule
