* ============================================================================
* unamux_mux.spice     eight-way input mux of switch slices
* ============================================================================
.subckt unamux_mux in0 in1 in2 in3 in4 in5 in6 in7 muxo on0 on1 on2 on3 on4 on5 on6 on7 vdd vddio vss
xsw0 in0 muxo on0 vdd vddio vss unamux_switch
xsw1 in1 muxo on1 vdd vddio vss unamux_switch
xsw2 in2 muxo on2 vdd vddio vss unamux_switch
xsw3 in3 muxo on3 vdd vddio vss unamux_switch
xsw4 in4 muxo on4 vdd vddio vss unamux_switch
xsw5 in5 muxo on5 vdd vddio vss unamux_switch
xsw6 in6 muxo on6 vdd vddio vss unamux_switch
xsw7 in7 muxo on7 vdd vddio vss unamux_switch
.ends unamux_mux
