por testbench: power-on reset release on supply ramps and hold after it
* ============================================================================
* por.sp     power-on reset on supply ramps and VDD steps
* ============================================================================
.include cells/unamux_bias.spice

.param ramp_vdd_us = 1
.param ramp_io_us  = 100
.param io_first    = 0

* ---- disturbance after release, zero in the ramp cases ----
.param step        = 0
.param ripple      = 0

* ---- ramps: the second supply starts 10 us after the first is up ----
.param start_vdd_us = {io_first ? 2 + ramp_io_us + 10 : 2}
.param start_io_us  = {io_first ? 2 : 2 + ramp_vdd_us + 10}
* The sources are ideal, because with 2 Ohm in series ngspice stalled at ff_hot
* where por_n is released on the 100 us ramps.
vdd      vdd_src 0 pwl(0 0 {start_vdd_us*1u} 0 {(start_vdd_us + ramp_vdd_us)*1u} {vdd})
vstep    vdd_step vdd_src pwl(0 0 40u 0 45u {step} 60u {step} 65u 0 80u 0 85u {-step} 100u {-step} 105u 0)
vripple  vdd vdd_step sin(0 {ripple} 100k 130u)
vio      vddio 0 pwl(0 0 {start_io_us*1u} 0 {(start_io_us + ramp_io_us)*1u} {vddio})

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
  save v(vdd) v(vddio) v(por_n)
  tran 50n $t_stop
  wrdata por$case v(vdd) v(vddio) v(por_n)
  destroy all
end

* after a release on 1 us ramps: VDD 50 mV up and back, 50 mV down and
* back, each in 5 us, then a ripple of 20 mV amplitude at 100 kHz
alterparam ramp_vdd_us = 1
alterparam ramp_io_us = 1
alterparam io_first = 0
alterparam step = 0.05
alterparam ripple = 0.02
reset
save v(vdd) v(vddio) v(por_n) v(xdut.rising)
tran 50n 240u
wrdata por_disturb v(vdd) v(vddio) v(por_n) v(xdut.rising)
.endc
.end
