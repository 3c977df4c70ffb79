loop gain of the unity-gain buffer
* ============================================================================
* loop.sp     unity-gain loop margin of the buffer, Tian's method
* ============================================================================

.include cells/unamux_switch.spice
.include cells/unamux_bias.spice
.include cells/unamux_ota.spice
.include cells/unamux_dac.spice
.include cells/unamux_comp.spice
.include benches/lib/broken_loop.spice

.param cload = 2e-12
.param vin   = 0.6

vdd   vdd   0 {vdd}
vddio vddio 0 {vddio}
vhost host  0 {vdd}
vin   src   0 {vin}
rsrc  src   in0 20k

* loop broken between OUT and S_FB by zero-valued sources
vinj  fbk out   dc 0 ac 1
iinj  0   fbk   dc 0 ac 0
xdut  in0 out fbk host vdd vddio 0 unamux_broken_loop
cload out 0 {cload}

.control
set noaskquit
set wr_singlescale
set wr_vecnames

* Tian's loop gain from two injections, at inputs across the range; one file
* an input, judged by tools/measure.py with the operating point's OUT - IN
let inputs = vector(3)
let inputs[0] = 0.25
let inputs[1] = 0.6
let inputs[2] = 0.9
let k = 0
while k < 3
  alter vin dc = inputs[k]
  op
  let op_error = v(out) - v(src)
  set index = $&k
  wrdata loop_op$index op_error
  destroy all
  alter vinj acmag = 1
  alter iinj acmag = 0
  ac dec 20 1 100meg
  set first = $curplot
  let v1 = v(fbk)
  let i1 = i(vinj)
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 20 1 100meg
  let v1 = {$first}.v1
  let i1 = {$first}.i1
  let v2 = v(fbk)
  let i2 = i(vinj)
  let tloop = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
  let tre = real(tloop)
  let tim = imag(tloop)
  wrdata loop$index tre tim
  destroy all
  let k = k + 1
end
.endc

.end
