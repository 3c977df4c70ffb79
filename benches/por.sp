por testbench: power-on reset release on supply ramps in both orders
* ============================================================================
* por.sp     power-on reset release on VDD and VDDIO ramps
* ============================================================================
.include cells/unamux_bias.spice

.param ramp_vdd_us = 1
.param ramp_io_us  = 100
.param io_first    = 0

* ---- ramps: the second supply starts 10 us after the first is up ----
.param start_vdd_us = {io_first ? 2 + ramp_io_us + 10 : 2}
.param start_io_us  = {io_first ? 2 : 2 + ramp_vdd_us + 10}
vdd      vdd_src 0 pwl(0 0 {start_vdd_us*1u} 0 {(start_vdd_us + ramp_vdd_us)*1u} {vdd})
rdd      vdd_src vdd   2
vio      io_src  0 pwl(0 0 {start_io_us*1u} 0 {(start_io_us + ramp_io_us)*1u} {vddio})
rio      io_src  vddio 2

* ---- block, EN tied to VDD ----
ren      vdd en 1k
xdut     en iota idac por_n vdd vddio 0 unamux_bias
xota     iota iota vdd vdd sg13_lv_pmos w=2.4u l=2u ng=2
xdac     idac idac vdd vdd sg13_lv_pmos w=56u l=5u ng=4
cpor     por_n 0 5f

.control
set wr_singlescale
set wr_vecnames

* eight cases: VDD ramp 1 or 100 us, VDDIO ramp 1 or 100 us, either first;
* one file a case, judged by tools/measure.py
foreach case 0 1 2 3 4 5 6 7
  let rv = 1 + 99 * (floor($case / 4) % 2)
  let ri = 1 + 99 * (floor($case / 2) % 2)
  let first = $case % 2
  set rv = $&rv
  set ri = $&ri
  set first = $&first
  let t_stop = (2 + rv + ri + 10 + 40) * 1e-6
  set t_stop = $&t_stop
  alterparam ramp_vdd_us = $rv
  alterparam ramp_io_us = $ri
  alterparam io_first = $first
  reset
  tran 20n $t_stop
  wrdata por$case v(vdd) v(vddio) v(por_n)
  destroy all
end
.endc
.endc
.end
