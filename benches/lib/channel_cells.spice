* ============================================================================
* channel_cells.spice     the channel's cells below its logic
* ============================================================================
.include cells/unamux_switch.spice
.include cells/unamux_bias.spice
.include cells/unamux_ota.spice
.include cells/unamux_dac.spice
.include cells/unamux_comp.spice
.include cells/unamux_mux.spice
.include cells/unamux_core.spice
