unamux_switch testbench
* ============================================================================
* switch.sp     switch slice: Ron, leakage, shifter delay, injection
* ============================================================================
.include cells/unamux_switch.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vvdd     vdd     0  {vdd}
vvddio   vddio   0  {vddio}
vvddsw   vddsw   0  {vdd}
vvddiosw vddiosw 0  {vddio}

* ----------------------------------------------------------------------------
* Ron, shifter delay and supply current
* ----------------------------------------------------------------------------
* The slice under test has its own supplies so that its idle current is
* read alone. a sits at the test level and b is stepped 4 mV above it.
von    ondrv  0  pwl(0 0 100n 0 101n {vdd} 4u {vdd} 4.001u 0)
ron    ondrv  on  1k
vlevel level  0  pwl(0 0.25 1.5u 0.25 1.501u 0.6 2.5u 0.6 2.501u 0.9)
vdelta bdrive level pwl(0 0 1u 0 1.001u 4m 1.5u 4m 1.501u 0 2u 0 2.001u 4m 2.5u 4m 2.501u 0 3u 0 3.001u 4m)
vmeter bdrive b   0
xron   level  b  on vddsw vddiosw 0 unamux_switch

* ----------------------------------------------------------------------------
* Off leakage, both orientations
* ----------------------------------------------------------------------------
voff   offdrv 0  pwl(0 0 20n 0 21n {vdd} 60n {vdd} 61n 0)
roff   offdrv off 1k
vhigh1 high1  0  0.9
vlow1  low1   0  0
vhigh2 high2  0  0.9
vlow2  low2   0  0
xleak1 high1  low1  off vdd vddio 0 unamux_switch
xleak2 low2   high2 off vdd vddio 0 unamux_switch

* ----------------------------------------------------------------------------
* Charge injection into 1 pF
* ----------------------------------------------------------------------------
* One side is the 0.6 V source through 20 kOhm, the other a 1 pF node that
* the switch charges and then holds.
vinj   injdrv 0  pwl(0 0 100n 0 101n {vdd} 3u {vdd} 3.001u 0)
rinj   injdrv inj 1k
vsource source 0 0.6
rsrca  source srca 20k
rsrcb  source srcb 20k
xinja  holda  srca inj vdd vddio 0 unamux_switch
xinjb  srcb   holdb inj vdd vddio 0 unamux_switch
chola  holda  0  1p
cholb  holdb  0  1p

.csparam vddc   = {vdd}
.csparam vddioc = {vddio}

.control
save v(on) v(xron.gate) v(holda) v(holdb) i(vmeter) i(vvddsw) i(vvddiosw) i(vhigh1) i(vhigh2)
tran 0.05n 5u 0 2n

* Ron at 0.25, 0.6 and 0.9 V
let half   = vddc/2
let halfio = vddioc/2
meas tran i0a avg i(vmeter) from=0.90u to=0.99u
meas tran i1a avg i(vmeter) from=1.40u to=1.49u
meas tran i0b avg i(vmeter) from=1.90u to=1.99u
meas tran i1b avg i(vmeter) from=2.40u to=2.49u
meas tran i0c avg i(vmeter) from=2.90u to=2.99u
meas tran i1c avg i(vmeter) from=3.40u to=3.49u
let ron_025 = 4m/(i1a - i0a)/1k
let ron_060 = 4m/(i1b - i0b)/1k
let ron_090 = 4m/(i1c - i0c)/1k
echo "ron_025_kohm = $&ron_025"
echo "ron_060_kohm = $&ron_060"
echo "ron_090_kohm = $&ron_090"
let ron_worst = max(max(ron_025, ron_060), ron_090)
echo "ron_kohm = $&ron_worst"

* shifter delay, on to switch gate at half swing
meas tran t_on  trig v(on) val=$&half rise=1 targ v(xron.gate) val=$&halfio rise=1
meas tran t_off trig v(on) val=$&half fall=1 targ v(xron.gate) val=$&halfio fall=1
let delay_on  = t_on*1e9
let delay_off = t_off*1e9
echo "delay_on_ns = $&delay_on"
echo "delay_off_ns = $&delay_off"
let delay_worst = max(delay_on, delay_off)
echo "delay_ns = $&delay_worst"
meas tran gate_high avg v(xron.gate) from=3.5u to=3.9u
echo "gate_high_v = $&gate_high"

* idle supply current, switch on and off
meas tran idd_on    avg i(vvddsw)   from=3.55u to=3.95u
meas tran iddio_on  avg i(vvddiosw) from=3.55u to=3.95u
meas tran idd_off   avg i(vvddsw)   from=4.50u to=4.95u
meas tran iddio_off avg i(vvddiosw) from=4.50u to=4.95u
let idd_on_pa    = -idd_on*1e12
let iddio_on_pa  = -iddio_on*1e12
let idd_off_pa   = -idd_off*1e12
let iddio_off_pa = -iddio_off*1e12
echo "idd_on_pa = $&idd_on_pa"
echo "iddio_on_pa = $&iddio_on_pa"
echo "idd_off_pa = $&idd_off_pa"
echo "iddio_off_pa = $&iddio_off_pa"

* off leakage from the 0.9 V side
meas tran ileak1 avg i(vhigh1) from=4.5u to=4.95u
meas tran ileak2 avg i(vhigh2) from=4.5u to=4.95u
let leak1 = -ileak1*1e12
let leak2 = -ileak2*1e12
echo "leak_ab_pa = $&leak1"
echo "leak_ba_pa = $&leak2"
let leak_worst = max(leak1, leak2)
echo "leak_pa = $&leak_worst"

* injection at turn-off, 1 pF at 0.6 V
meas tran va_before avg v(holda) from=2.90u to=2.99u
meas tran va_after  avg v(holda) from=3.20u to=3.30u
meas tran vb_before avg v(holdb) from=2.90u to=2.99u
meas tran vb_after  avg v(holdb) from=3.20u to=3.30u
let qinj_a = (va_after - va_before)*1e3
let qinj_b = (vb_after - vb_before)*1e3
echo "qinj_a_fc = $&qinj_a"
echo "qinj_b_fc = $&qinj_b"
.endc
.end
