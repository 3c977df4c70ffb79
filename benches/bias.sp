bias testbench: unamux_bias currents with EN high and low
* ============================================================================
* bias.sp     unamux_bias currents and enable timing
* ============================================================================
.include cells/unamux_bias.spice

* ---- supplies ----
* The block and its loads sit on separate sources so that the block's own
* current is read at its vdd pin. The sources are ideal, because with 2 Ohm in
* series ngspice stalled at ss_cold during the first microseconds.
vcore    vdd_core  0  pwl(0 0 1u {vdd})
vload    vdd_load  0  pwl(0 0 1u {vdd})
vio      vddio     0  pwl(0 0 1u {vddio})

* ---- enable: high, low at 40 us, high again at 70 us ----
ven      en_src    0  pwl(0 0 1u {vdd} 40u {vdd} 40.01u 0 70u 0 70.01u {vdd})
ren      en_src    en   1k

* ---- block and its loads ----
xdut     en iota idac por_n vdd_core vddio 0 unamux_bias
vm_iota  iota_load iota 0
xota     iota_load iota_load vdd_load vdd_load sg13_lv_pmos w=2.4u l=2u ng=2
vm_idac  idac_load idac 0
xdac     idac_load idac_load vdd_load vdd_load sg13_lv_pmos w=16u l=15u ng=16
cpor     por_n 0 5f

.control
tran 10n 110u
meas tran iota_on    avg i(vm_iota) from=30u to=39u
meas tran idac_on    avg i(vm_idac) from=30u to=39u
meas tran idd_on     avg i(vcore)   from=30u to=39u
meas tran iddio_on   avg i(vio)     from=30u to=39u
meas tran iota_off   avg i(vm_iota) from=60u to=69u
meas tran idac_off   avg i(vm_idac) from=60u to=69u
meas tran idd_off    avg i(vcore)   from=60u to=69u
meas tran iddio_off  avg i(vio)     from=60u to=69u
meas tran iota_final find i(vm_iota) at=109u
meas tran t_por_fall when v(por_n)=0.6 fall=1 td=40u
meas tran t_por_rise when v(por_n)=0.6 rise=1 td=70u
meas tran t_iota_low when i(vm_iota)=0.98*iota_final cross=last

let iota_ua = iota_on * 1e6
let idac_na = idac_on * 1e9
let idd_ua = -idd_on * 1e6
let iddio_na = -iddio_on * 1e9
let iota_off_na = iota_off * 1e9
let idac_off_na = idac_off * 1e9
let idd_off_na = -idd_off * 1e9
let iddio_off_na = -iddio_off * 1e9
let por_off_ns = (t_por_fall - 40.005e-6) * 1e9
let en_to_por_us = (t_por_rise - 70.005e-6) * 1e6
let en_to_iota_us = (t_iota_low - 70.005e-6) * 1e6
echo "iota_ua = $&iota_ua"
echo "idac_na = $&idac_na"
echo "idd_ua = $&idd_ua"
echo "iddio_na = $&iddio_na"
echo "iota_off_na = $&iota_off_na"
echo "idac_off_na = $&idac_off_na"
echo "idd_off_na = $&idd_off_na"
echo "iddio_off_na = $&iddio_off_na"
echo "por_off_ns = $&por_off_ns"
echo "en_to_por_us = $&en_to_por_us"
echo "en_to_iota_us = $&en_to_iota_us"
.endc
.end
