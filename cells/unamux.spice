* ============================================================================
* unamux.spice     monitor mux channel with calibrated buffer
* ============================================================================
.subckt unamux in0 in1 in2 in3 in4 in5 in6 in7 out sel0 sel1 sel2 en clk ready vdd vddio vss

xcore in0 in1 in2 in3 in4 in5 in6 in7 out
+     on0 on1 on2 on3 on4 on5 on6 on7 fb_on short_on cc_on cac_rst strobe half div_en
+     code0 code1 code2 code3 code4 code5 code6 en por_n dec vdd vddio vss unamux_core

* ----------------------------------------------------------------------------
* Calibration logic
* ----------------------------------------------------------------------------
* The logic runs in Icarus through d_cosim. Its input and output pins are
* the kit's standard cells, so the blocks see real gates and edges. The
* input bridge has one threshold: a band between two would pass an edge as
* 0 to X to 1, which Verilog counts as two rising edges.
xin_clk  clk_b   clk    vdd vss sg13g2_buf_1
xin_en   en_b    en     vdd vss sg13g2_buf_1
xin_por  por_b   por_n  vdd vss sg13g2_buf_1
xin_dec  dec_b   dec    vdd vss sg13g2_buf_1
xin_sel0 sel0_b  sel0   vdd vss sg13g2_buf_1
xin_sel1 sel1_b  sel1   vdd vss sg13g2_buf_1
xin_sel2 sel2_b  sel2   vdd vss sg13g2_buf_1

abridge_in [clk_b en_b por_b dec_b sel2_b sel1_b sel0_b]
+          [d_clk d_en d_por d_dec d_sel2 d_sel1 d_sel0] unamux_logic_in
acal       [d_clk d_en d_por d_dec d_sel2 d_sel1 d_sel0]
+          [d_on7 d_on6 d_on5 d_on4 d_on3 d_on2 d_on1 d_on0 d_fb d_short d_cc d_cacrst d_strobe d_half d_div d_ready
+           d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] unamux_logic
abridge_out [d_on7 d_on6 d_on5 d_on4 d_on3 d_on2 d_on1 d_on0 d_fb d_short d_cc d_cacrst d_strobe d_half d_div d_ready
+            d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+           [q_on7 q_on6 q_on5 q_on4 q_on3 q_on2 q_on1 q_on0 q_fb q_short q_cc q_cacrst q_strobe q_half q_div q_ready
+            q_code6 q_code5 q_code4 q_code3 q_code2 q_code1 q_code0] unamux_logic_out

.model unamux_logic_in  adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model unamux_logic     d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/unamux_cal.vvp"]
.model unamux_logic_out dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)

xout_on0    on0      q_on0    vdd vss sg13g2_buf_1
xout_on1    on1      q_on1    vdd vss sg13g2_buf_1
xout_on2    on2      q_on2    vdd vss sg13g2_buf_1
xout_on3    on3      q_on3    vdd vss sg13g2_buf_1
xout_on4    on4      q_on4    vdd vss sg13g2_buf_1
xout_on5    on5      q_on5    vdd vss sg13g2_buf_1
xout_on6    on6      q_on6    vdd vss sg13g2_buf_1
xout_on7    on7      q_on7    vdd vss sg13g2_buf_1
xout_fb     fb_on    q_fb     vdd vss sg13g2_buf_1
xout_short  short_on q_short  vdd vss sg13g2_buf_1
xout_cc     cc_on    q_cc     vdd vss sg13g2_buf_1
xout_cacrst cac_rst  q_cacrst vdd vss sg13g2_buf_1
xout_strobe strobe   q_strobe vdd vss sg13g2_buf_1
xout_half   half     q_half   vdd vss sg13g2_buf_1
xout_div    div_en   q_div    vdd vss sg13g2_buf_1
xout_ready  ready    q_ready  vdd vss sg13g2_buf_1
* While VDD is under the nMOS threshold, the buffer's pMOS couples an open
* READY up with the supply (0.19 V at 0.27 V on a 1 us ramp). The capacitor
* holds it under 30 mV with no load outside.
xcready     ready    vss      cap_cmim w=4u l=4u $ 24 fF, ten times the buffer's coupling
xout_code0  code0    q_code0  vdd vss sg13g2_buf_1
xout_code1  code1    q_code1  vdd vss sg13g2_buf_1
xout_code2  code2    q_code2  vdd vss sg13g2_buf_1
xout_code3  code3    q_code3  vdd vss sg13g2_buf_1
xout_code4  code4    q_code4  vdd vss sg13g2_buf_1
xout_code5  code5    q_code5  vdd vss sg13g2_buf_1
xout_code6  code6    q_code6  vdd vss sg13g2_buf_1
.ends unamux
