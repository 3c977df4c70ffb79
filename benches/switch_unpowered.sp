switch slices with VDDIO up and VDD still off
* ============================================================================
* switch_unpowered.sp     current between two inputs before VDD
* ============================================================================
.include cells/unamux_switch.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* VDDIO rises from 1 us, in 1 us for slice fast and in 100 us for slice slow.
* VDD stays at zero until 120 us and then ramps over 100 us with the switch
* commanded off, as the logic holds it.
viofast viofast 0 pwl(0 0 1u 0 2u {vddio})
vioslow vioslow 0 pwl(0 0 1u 0 101u {vddio})
vdd     vdd     0 pwl(0 0 120u 0 220u {vdd})
von     on      0 0

* ----------------------------------------------------------------------------
* Two monitored inputs across each slice, 20 kOhm each
* ----------------------------------------------------------------------------
vhigh   high    0 0.9
vlow    low     0 0.25
vmfast  high    hfast 0
vmslow  high    hslow 0
rhfast  hfast   afast 20k
rlfast  low     bfast 20k
rhslow  hslow   aslow 20k
rlslow  low     bslow 20k
xfast   afast bfast on vdd viofast 0 unamux_switch
xslow   aslow bslow on vdd vioslow 0 unamux_switch

.control
set wr_singlescale
set wr_vecnames
save i(vmfast) i(vmslow) v(vdd) v(viofast) v(vioslow)
tran 20n 230u
wrdata switch_unpowered i(vmfast) i(vmslow) v(vdd) v(viofast) v(vioslow)
.endc
.end
