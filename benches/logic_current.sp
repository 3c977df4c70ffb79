UNAMUX routed calibration logic: supply current after READY with CLK running
* ============================================================================
* logic_current.sp     routed logic on transistors after READY
* ============================================================================
.include header.spice
.include kit_cells.spice
.include routed.spice

* Every register starts in its state after READY, from the same netlist in
* Icarus, and CLK is low at the start, 0.25 us ahead of a rising edge.
.include state.ic

* KLU solves the routed logic's 2,600 PSP devices about 13 % faster than the
* default solver.
.options klu

* ----------------------------------------------------------------------------
* Supplies and host drivers
* ----------------------------------------------------------------------------
* The logic has its own supply source, so that its current is read alone.
vlogic vlogic 0 {vdd}
vhost  host   0 {vdd}

* CLK comes from a kit buffer, the static inputs through 500 Ohm. With kit
* buffers on the static inputs too, or source edges of 1 ns, ngspice stopped
* more often at a CLK edge (failure note on the routed logic's bench).
vclk clk_h 0 pulse(0 {vdd} 0.25u 50p 50p 0.49995u 1u)
xhclk clk clk_h host 0 sg13g2_buf_1

ven  en_h  0 {vdd}
vpor por_h 0 {vdd}
vdec dec_h 0 0
vsel sel_h 0 0
rhen  en  en_h  500
rhpor por por_h 500
rhdec dec dec_h 500
rhsel sel sel_h 500

* ----------------------------------------------------------------------------
* Routed logic and its loads
* ----------------------------------------------------------------------------
* Every output carries the flow's 10 fF. After READY no output moves.
xlogic clk en por dec sel sel sel on7 on6 on5 on4 on3 on2 on1 on0
+      fb_on short_on cc_on cac_rst strobe half div_en ready
+      code6 code5 code4 code3 code2 code1 code0 vlogic 0 unamux_cal_routed

cl_cac_rst cac_rst  0 10f
cl_cc_on   cc_on    0 10f
cl_div_en  div_en   0 10f
cl_fb_on   fb_on    0 10f
cl_half    half     0 10f
cl_ready   ready    0 10f
cl_short   short_on 0 10f
cl_strobe  strobe   0 10f
cl_code6   code6    0 10f
cl_code5   code5    0 10f
cl_code4   code4    0 10f
cl_code3   code3    0 10f
cl_code2   code2    0 10f
cl_code1   code1    0 10f
cl_code0   code0    0 10f
cl_on7     on7      0 10f
cl_on6     on6      0 10f
cl_on5     on5      0 10f
cl_on4     on4      0 10f
cl_on3     on3      0 10f
cl_on2     on2      0 10f
cl_on1     on1      0 10f
cl_on0     on0      0 10f

* The current is read over two periods from 1.0 us, after one whole period.
.control
save v(en) v(clk) v(ready) i(vlogic)
tran 50n 3.3u
set wr_singlescale
set wr_vecnames
wrdata logic_current.dat v(en) v(clk) v(ready) i(vlogic)
wrnodev end.ic
.endc
.end
