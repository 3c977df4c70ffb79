* ============================================================================
* driven.spice     channel core with its controls from the kit's buffers
* ============================================================================
* The controls come from the kit's buffers on the host supply, as the logic
* drives them, so a bench can sequence the core without the logic.
.subckt unamux_driven in0 in1 in2 in3 in4 in5 in6 in7 out on0 on1 on2 on3 on4 on5 on6 on7
+ fb short cc rst strobe half div code0 code1 code2 code3 code4 code5 code6 en host vdd vddio vss

xbon0  on0_b   on0    host vss sg13g2_buf_1
xbon1  on1_b   on1    host vss sg13g2_buf_1
xbon2  on2_b   on2    host vss sg13g2_buf_1
xbon3  on3_b   on3    host vss sg13g2_buf_1
xbon4  on4_b   on4    host vss sg13g2_buf_1
xbon5  on5_b   on5    host vss sg13g2_buf_1
xbon6  on6_b   on6    host vss sg13g2_buf_1
xbon7  on7_b   on7    host vss sg13g2_buf_1
xbfb   fb_b    fb     host vss sg13g2_buf_1
xbsh   short_b short  host vss sg13g2_buf_1
xbcc   cc_b    cc     host vss sg13g2_buf_1
xbrst  rst_b   rst    host vss sg13g2_buf_1
xbstb  stb_b   strobe host vss sg13g2_buf_1
xbhalf half_b  half   host vss sg13g2_buf_1
xbdiv  div_b   div    host vss sg13g2_buf_1
xbc0   code0_b code0  host vss sg13g2_buf_1
xbc1   code1_b code1  host vss sg13g2_buf_1
xbc2   code2_b code2  host vss sg13g2_buf_1
xbc3   code3_b code3  host vss sg13g2_buf_1
xbc4   code4_b code4  host vss sg13g2_buf_1
xbc5   code5_b code5  host vss sg13g2_buf_1
xbc6   code6_b code6  host vss sg13g2_buf_1

xcore in0 in1 in2 in3 in4 in5 in6 in7 out
+     on0_b on1_b on2_b on3_b on4_b on5_b on6_b on7_b fb_b short_b cc_b rst_b stb_b half_b div_b
+     code0_b code1_b code2_b code3_b code4_b code5_b code6_b en por_n dec vdd vddio vss unamux_core
.ends unamux_driven
