* ============================================================================
* broken_loop.spice     channel core with its feedback path brought out
* ============================================================================
* As unamux_core with channel 0 selected and the buffer closed, except that
* S_FB runs from fbk, so a bench can break the loop between out and fbk. The
* comparator's coupling node is held at VMID, as in phase A, so that the
* operating point has a solution at ss_cold.
.subckt unamux_broken_loop in0 out fbk host vdd vddio vss

xbon   on_b    host  host vss sg13g2_buf_1
xboff  off_b   vss   host vss sg13g2_buf_1
xbcode code_b  host  host vss sg13g2_buf_1

xsw0   in0  muxo on_b  vdd vddio vss unamux_switch
xfb    fbk  inn  on_b  vdd vddio vss unamux_switch
xshort muxo inn  off_b vdd vddio vss unamux_switch
xota   muxo inn out iota on_b foldp foldn vdd vss unamux_ota
xdac   off_b off_b off_b off_b off_b off_b code_b off_b idac foldp foldn vdd vss unamux_dac
xbias  host iota idac por_n vdd vddio vss unamux_bias
xcomp  out off_b on_b  on_b  dec vdd vss unamux_comp

* the seven off slices of the mux, as loads on muxo
xoff1  vss muxo off_b vdd vddio vss unamux_switch
xoff2  vss muxo off_b vdd vddio vss unamux_switch
xoff3  vss muxo off_b vdd vddio vss unamux_switch
xoff4  vss muxo off_b vdd vddio vss unamux_switch
xoff5  vss muxo off_b vdd vddio vss unamux_switch
xoff6  vss muxo off_b vdd vddio vss unamux_switch
xoff7  vss muxo off_b vdd vddio vss unamux_switch

* estimated well and wire loads, as in unamux_core
cwell_p muxo  vss 0.1p
cwell_n inn   vss 0.1p
cw_muxo muxo  vss 40f
cw_inn  inn   vss 15f
cw_out  out   vss 60f
.ends unamux_broken_loop
