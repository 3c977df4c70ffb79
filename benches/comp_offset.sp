unamux_comp offset testbench
* ============================================================================
* comp_offset.sp     comparator trip point by binary search
* ============================================================================
.include cells/unamux_comp.spice

* ----------------------------------------------------------------------------
* Supply, OTA output model and logic drive
* ----------------------------------------------------------------------------
* One bit per run: VMID enabled and settled, sense held at VMID until
* 2.5 us, OUT stepped by {step} in phase B, strobe at 3.5 us.
vvdd   vdd  0  {vdd}
.param base = 0.6 step = 0 tr = 1n
vout   drive 0 pwl(0 {base} 2.6u {base} 3.0u {base+step})
rout   drive sig 50k
cout   sig   0   2p

vdiv   divdrv 0 {vdd}
vrst   rstdrv 0 pwl(0 {vdd} 2.5u {vdd} {2.5u+tr} 0)
vstb   stbdrv 0 pwl(0 0 3.5u 0 {3.5u+tr} {vdd})
rdiv   divdrv div_en 1k
rrst   rstdrv rst    1k
rstb   stbdrv strobe 1k

xdut   sig strobe rst div_en dec vdd 0 unamux_comp

.csparam vddc = {vdd}

* ----------------------------------------------------------------------------
* Search
* ----------------------------------------------------------------------------
* Each pass halves the window on the sign of the decision, read from the
* StrongARM outputs 200 ns into the strobe. Fourteen passes over +-40 mV
* leave 5 uV.
.control
save v(xdut.latch_sense) v(xdut.latch_mid)
let low  = -40m
let high = 40m
let pass = 0
while pass lt 14
  let middle = (low + high)/2
  alterparam step = $&middle
  reset
  tran 0.1n 3.75u 0 10n
  meas tran sense_side find v(xdut.latch_sense) at=3.7u 
  meas tran mid_side   find v(xdut.latch_mid)   at=3.7u 
  if sense_side lt mid_side
    let high = middle
  else
    let low = middle
  end
  let pass = pass + 1
end
let offset = (low + high)/2*1e3
echo "offset_mv = $&offset"
.endc
.end
