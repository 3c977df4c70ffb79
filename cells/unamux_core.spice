* ============================================================================
* unamux_core.spice     analog channel without its logic
* ============================================================================
.subckt unamux_core in0 in1 in2 in3 in4 in5 in6 in7 out
+ on0 on1 on2 on3 on4 on5 on6 on7 fb_on short_on cc_on cac_rst strobe half div_en
+ code0 code1 code2 code3 code4 code5 code6 en por_n dec vdd vddio vss

* ----------------------------------------------------------------------------
* Signal path
* ----------------------------------------------------------------------------
xmux   in0 in1 in2 in3 in4 in5 in6 in7 muxo
+      on0 on1 on2 on3 on4 on5 on6 on7 vdd vddio vss unamux_mux
xfb    out  inn fb_on    vdd vddio vss unamux_switch
xshort muxo inn short_on vdd vddio vss unamux_switch
xota   muxo inn out iota cc_on foldp foldn vdd vss unamux_ota
xdac   code0 code1 code2 code3 code4 code5 code6 half idac foldp foldn vdd vss unamux_dac
xbias  en iota idac por_n vdd vddio vss unamux_bias
xcomp  out strobe cac_rst div_en dec vdd vss unamux_comp

* ----------------------------------------------------------------------------
* Estimated well and wire loads
* ----------------------------------------------------------------------------
* The kit's extraction holds no n-well to substrate capacitance, so the input
* wells' junctions stay as estimates. The kit's deep n-well diode model over
* the drawn wells' area and perimeter gives 0.10 pF at 0.25 V and 0.086 pF at
* 0.9 V, the nearest model the kit has. The routes between
* the blocks are not drawn either. The fold nodes' wiring is in the OTA's
* extracted netlist.
cwell_p muxo  vss 0.1p
cwell_n inn   vss 0.1p
cw_muxo muxo  vss 40f
cw_inn  inn   vss 15f
cw_out  out   vss 60f
.ends unamux_core
