por_levels testbench: power-on reset levels on slow supply ramps
* ============================================================================
* por_levels.sp     power-on reset thresholds on slow ramps
* ============================================================================
.include cells/unamux_bias.spice

* VDD moves at 1 mV/us and VDDIO at 2 mV/us, well under the rising detector's
* onset near 6 mV/us, so the level detectors alone set where por_n moves. The
* sources are ideal, because with 2 Ohm in series ngspice stalled at ss_cold
* where por_n falls.
.param vdd_low    = 0.6
.param vddio_low  = 2.0
.param vdd_rate   = 1e3
.param vddio_rate = 2e3
.param t_vdd_top  = {2u + (vdd - vdd_low) / vdd_rate}
.param t_io_top   = {12u + (vddio - vddio_low) / vddio_rate}

* ---- VDD slow, VDDIO settled ----
vdd_a    vdd_a 0 pwl(0 0 1u 0 2u {vdd_low} {t_vdd_top} {vdd} {t_vdd_top + 20u} {vdd}
+                        {t_vdd_top + 20u + (vdd - vdd_low) / vdd_rate} {vdd_low})
vio_a    vddio_a 0 pwl(0 0 1u {vddio})
ren_a    vdd_a en_a 1k
xdut_a   en_a iota_a idac_a por_a vdd_a vddio_a 0 unamux_bias
xota_a   iota_a iota_a vdd_a vdd_a sg13_lv_pmos w=2.4u l=2u ng=2
xdac_a   idac_a idac_a vdd_a vdd_a sg13_lv_pmos w=56u l=5u ng=4
cpor_a   por_a 0 5f

* ---- VDDIO slow, VDD settled ----
vdd_b    vdd_b 0 pwl(0 0 1u {vdd})
vio_b    vddio_b 0 pwl(0 0 10u 0 12u {vddio_low} {t_io_top} {vddio} {t_io_top + 20u} {vddio}
+                       {t_io_top + 20u + (vddio - vddio_low) / vddio_rate} {vddio_low})
ren_b    vdd_b en_b 1k
xdut_b   en_b iota_b idac_b por_b vdd_b vddio_b 0 unamux_bias
xota_b   iota_b iota_b vdd_b vdd_b sg13_lv_pmos w=2.4u l=2u ng=2
xdac_b   idac_b idac_b vdd_b vdd_b sg13_lv_pmos w=56u l=5u ng=4
cpor_b   por_b 0 5f

.save v(vdd_a) v(por_a) v(vddio_b) v(por_b) v(vdd_b)

.control
set wr_singlescale
set wr_vecnames
* both ramps are back at their low level by 1.65 ms at the highest supplies
tran 1n 1.7m 0 1u
wrdata por_levels v(vdd_a) v(por_a) v(vddio_b) v(por_b) v(vdd_b)
.endc
.end
