refstart testbench: reference start-up on a supply ramp
* ============================================================================
* refstart.sp     reference start-up on a supply ramp
* ============================================================================
.include cells/unamux_bias.spice

.param ramp_us = 100

* ---- ramped supply, EN tied to VDD ----
vramp    ramp_src  0  pwl(0 0 1u 0 {1u + ramp_us*1u} {vdd})
rramp    ramp_src  vdd_ramp  2
vio      io_src    0  {vddio}
rio      io_src    vddio     2
xramp    vdd_ramp iota_ramp idac_ramp por_ramp vdd_ramp vddio 0 unamux_bias
vm_ramp  iota_load_ramp iota_ramp 0
xota_ramp iota_load_ramp iota_load_ramp vdd_ramp vdd_ramp sg13_lv_pmos w=2.4u l=2u ng=2
xdac_ramp idac_ramp idac_ramp vdd_ramp vdd_ramp sg13_lv_pmos w=56u l=5u ng=4

* ---- settled supply, seeded at the on state ----
vdc      dc_src    0  {vdd}
rdc      dc_src    vdd_dc    2
xon      vdd_dc iota_on idac_on por_on vdd_dc vddio 0 unamux_bias
vm_on    iota_load_on iota_on 0
xota_on  iota_load_on iota_load_on vdd_dc vdd_dc sg13_lv_pmos w=2.4u l=2u ng=2
xdac_on  idac_on idac_on vdd_dc vdd_dc sg13_lv_pmos w=56u l=5u ng=4
.nodeset v(xon.gn)=0.30 v(xon.gp)={vdd-0.30} v(xon.sense)={vdd}
+        v(xon.cg)={vdd-0.26} v(xon.cd)={vdd-0.57} v(xon.sum)=0.20 v(idac_on)={vdd-0.29}

* ---- settled supply, seeded at zero current ----
xzero    vdd_dc iota_zero idac_zero por_zero vdd_dc vddio 0 unamux_bias
vm_zero  iota_load_zero iota_zero 0
xota_zero iota_load_zero iota_load_zero vdd_dc vdd_dc sg13_lv_pmos w=2.4u l=2u ng=2
xdac_zero idac_zero idac_zero vdd_dc vdd_dc sg13_lv_pmos w=56u l=5u ng=4
.nodeset v(xzero.gn)=0 v(xzero.gp)={vdd} v(xzero.rs)={vdd} v(xzero.sense)=0
+        v(xzero.cg)={vdd} v(xzero.cd)={vdd} v(xzero.sum)=0

* ---- expected current at this corner ----
* The design's n UT ln 8 is 68.6 mV at 27 C. An rhigh of the reference's size
* gives R at this corner.
xrtest   rtest 0 0 rhigh w=1u l=93u b=0
irtest   0 rtest 1u
btemp    temp_c 0 v=temper
vramp_us ramp_us 0 {ramp_us}

.control
set wr_singlescale
set wr_vecnames
op
let iref_op = i(vm_on)
let iref_zero = i(vm_zero)
let iref_expected = 68.6e-3 * (v(temp_c) + 273.15) / 300.15 / (v(rtest) / 1e-6)
let ramp_us = v(ramp_us)
wrdata refstart_op iref_op iref_zero iref_expected ramp_us

* the ratio is taken 20 us after the ramp, by tools/measure.py
let t_stop = 1e-6 + v(ramp_us) * 1e-6 + 22e-6
set t_stop = $&t_stop
save i(vm_ramp)
tran 50n $t_stop
wrdata refstart_tran i(vm_ramp)
.endc
.endc
.end
