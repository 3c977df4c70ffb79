unamux_comp testbench
* ============================================================================
* comp.sp     comparator decision, reset injection, kickback and VMID
* ============================================================================
.include cells/unamux_comp.spice

* ----------------------------------------------------------------------------
* Supply and OTA output model
* ----------------------------------------------------------------------------
* OUT is open loop in phase B, so it is modelled as its 2 pF load fed
* through 50 kOhm. The level follows a bit sequence at 1 MHz, starting at
* 2 us: OUT railed low by bit 0, +1 mV in bit 1, then railed high, -1 mV
* in bit 2, then no step at all in bit 3.
vvdd   vdd  0  {vdd}
.param base = 0.6 step = 1m
vout   drive 0 pwl(
+ 0       {base}
+ 4.60u   {base}         5.00u  0
+ 6.10u   0              7.10u  {base}
+ 8.60u   {base}         9.00u  {base+step}
+ 9.55u   {base+step}    9.95u  {vdd}
+ 10.10u  {vdd}          11.10u {base}
+ 12.60u  {base}         13.00u {base-step}
+ 13.55u  {base-step}    13.95u {base}
+ )
rout   drive sig 50k
cout   sig   0   2p

* ----------------------------------------------------------------------------
* Logic drive
* ----------------------------------------------------------------------------
* Each bit: rst high for 2.5 us, released, strobe high from 3.5 to 4.0 us.
* The divider is enabled at 0.2 us and disabled at 18.5 us.
.param tr = 1n
vdiv   divdrv 0 pwl(0 0 0.2u 0 {0.2u+tr} {vdd} 18.5u {vdd} {18.5u+tr} 0)
vrst   rstdrv 0 pulse(0 {vdd} 2u    {tr} {tr} 2.5u 4u 4)
vstb   stbdrv 0 pulse(0 {vdd} 5.5u  {tr} {tr} 0.5u 4u 4)
rdiv   divdrv div_en 1k
rrst   rstdrv rst    1k
rstb   stbdrv strobe 1k

xdut   sig strobe rst div_en dec vdd 0 unamux_comp

* The divider starts from a discharged VMID.
.ic v(xdut.vmid) = 0

.csparam vddc = {vdd}

.control
save v(sig) v(dec) v(strobe) v(rst) v(xdut.sense) v(xdut.ref) v(xdut.vmid) i(vvdd)
tran 0.05n 20u 0 5n
let half = vddc/2

* VMID after enable
let band = 0.99*half
meas tran t_vmid when v(xdut.vmid)=$&band rise=1
let vmid_settle_ns = (t_vmid - 0.2u)*1e9
echo "vmid_settle_ns = $&vmid_settle_ns"
meas tran vmid_1us  find v(xdut.vmid) at=1.2u
meas tran vmid_late avg  v(xdut.vmid) from=17.0u to=17.5u
let vmid_err_1us = (vmid_1us/half - 1)*100
let vmid_err     = (vmid_late/half - 1)*100
echo "vmid_v = $&vmid_late"
echo "vmid_err_1us_pct = $&vmid_err_1us"
echo "vmid_err_pct = $&vmid_err"

* decisions of bits 0 to 2
meas tran dec0 find v(dec) at=5.95u
meas tran dec1 find v(dec) at=9.95u
meas tran dec2 find v(dec) at=13.95u
let bit0 = dec0 gt half
let bit1 = dec1 gt half
let bit2 = dec2 gt half
echo "dec_rail_low = $&bit0"
echo "dec_plus_1mv = $&bit1"
echo "dec_minus_1mv = $&bit2"

* decision time from the strobe edge
meas tran t_plus  trig v(strobe) val=$&half rise=1 td=9.4u  targ v(dec) val=$&half rise=1 td=9.4u
meas tran t_minus trig v(strobe) val=$&half rise=1 td=13.4u targ v(dec) val=$&half fall=1 td=13.4u
let decide_plus  = t_plus*1e9
let decide_minus = t_minus*1e9
echo "decide_plus_ns = $&decide_plus"
echo "decide_minus_ns = $&decide_minus"
let decide_worst = max(decide_plus, decide_minus)
echo "decide_ns = $&decide_worst"

* reset injection in bit 3, sense against ref and against VMID
let spread = v(xdut.sense) - v(xdut.ref)
let single = v(xdut.sense) - v(xdut.vmid)
meas tran held      avg spread from=16.40u to=16.49u
meas tran released  avg spread from=16.60u to=16.70u
meas tran settled   avg spread from=17.40u to=17.49u
meas tran held_s    avg single from=16.40u to=16.49u
meas tran settled_s avg single from=17.40u to=17.49u
let inj_release = (released - held)*1e3
let inj_strobe  = (settled - held)*1e3
let inj_sense   = (settled_s - held_s)*1e3
echo "inj_release_mv = $&inj_release"
echo "inj_mv = $&inj_strobe"
echo "inj_sense_mv = $&inj_sense"

* reset left after OUT swung 0.6 V with sense held, bit 1
meas tran reset_left avg spread from=8.40u to=8.49u
let reset_left_mv = reset_left*1e3
echo "reset_left_mv = $&reset_left_mv"

* input at the strobe for the 1 mV bits
meas tran input_plus  avg spread from=9.40u  to=9.49u
meas tran input_minus avg spread from=13.40u to=13.49u
let input_plus_mv  = input_plus*1e3
let input_minus_mv = input_minus*1e3
echo "input_plus_mv = $&input_plus_mv"
echo "input_minus_mv = $&input_minus_mv"

* kickback at the bit 3 strobe, and the split of sense and ref as the
* StrongARM regenerates
meas tran sense_before avg v(xdut.sense) from=17.40u to=17.49u
meas tran ref_before   avg v(xdut.ref)   from=17.40u to=17.49u
meas tran sense_low    min v(xdut.sense) from=17.5u  to=17.55u
meas tran ref_low      min v(xdut.ref)   from=17.5u  to=17.55u
meas tran spread_low   min spread        from=17.5u  to=17.55u
meas tran spread_high  max spread        from=17.5u  to=17.55u
let kick_sense = (sense_low - sense_before)*1e3
let kick_ref   = (ref_low - ref_before)*1e3
let kick_diff  = max(abs(spread_low - settled), abs(spread_high - settled))*1e3
echo "kick_sense_mv = $&kick_sense"
echo "kick_ref_mv = $&kick_ref"
echo "kick_diff_mv = $&kick_diff"

* supply current with the divider on and off
meas tran idd_on  avg i(vvdd) from=16.6u to=17.4u
meas tran idd_off avg i(vvdd) from=19.0u to=19.9u
let idiv_on_ua  = -idd_on*1e6
let idiv_off_na = -idd_off*1e9
echo "idiv_on_ua = $&idiv_on_ua"
echo "idiv_off_na = $&idiv_off_na"
.endc
.end
