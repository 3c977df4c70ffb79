dac testbench: trim DAC linearity into fold-node loads
* ============================================================================
* dac.sp     trim DAC unit current, step, DNL and INL over 128 codes
* ============================================================================
.include cells/unamux_bias.spice
.include cells/unamux_dac.spice

* ---- supplies ----
vdd      vdd_src 0 {vdd}
rdd      vdd_src vdd 2
vio      io_src  0 {vddio}
rio      io_src  vddio 2

* ---- reference and its OTA master ----
xbias    vdd iota idac por_n vdd vddio 0 unamux_bias
xota     iota iota vdd vdd sg13_lv_pmos w=2.4u l=2u ng=2

* ---- code bits and the half-LSB cell ----
vd0      d0_drive 0 0
vd1      d1_drive 0 0
vd2      d2_drive 0 0
vd3      d3_drive 0 0
vd4      d4_drive 0 0
vd5      d5_drive 0 0
vd6      d6_drive 0 0
vhalf    half_drive 0 0
rd0      d0_drive d0 1k
rd1      d1_drive d1 1k
rd2      d2_drive d2 1k
rd3      d3_drive d3 1k
rd4      d4_drive d4 1k
rd5      d5_drive d5 1k
rd6      d6_drive d6 1k
rhalf    half_drive half 1k
xdac     d0 d1 d2 d3 d4 d5 d6 half idac foldp foldn vdd 0 unamux_dac

* ---- fold-node loads near 0.15 V ----
* Each fold node is a diode-connected nMOS fed by a 1.25 uA pMOS copy of the
* OTA master, as the OTA's own fold sources are.
vm_p     foldp load_p 0
vm_n     foldn load_n 0
xfold_p  load_p iota vdd vdd sg13_lv_pmos w=6u l=2u ng=5
xfold_n  load_n iota vdd vdd sg13_lv_pmos w=6u l=2u ng=5
xload_p  load_p load_p 0 0 sg13_lv_nmos w=40u l=1u ng=8
xload_n  load_n load_n 0 0 sg13_lv_nmos w=40u l=1u ng=8

* ---- rhigh of the reference geometry, for Iu times R ----
xrtest   rtest 0 0 rhigh w=1u l=93u b=0
irtest   0 rtest 1u

* ---- seeds ----
* Every code is a fresh operating point. Without these seeds one code in 128
* fell back to a transient operating point that had not settled, so the
* reference and the idac node are seeded near their tt values.
.nodeset v(idac)={vdd-0.27} v(xdac.bit0)=0.45 v(xdac.bit1)=0.45 v(xdac.bit2)=0.45
+        v(xdac.bit3)=0.45 v(xdac.bit4)=0.45 v(xdac.bit5)=0.45 v(xdac.bit6)=0.45
+        v(xdac.bith)=0.45 v(foldp)=0.15 v(foldn)=0.15
.nodeset v(xbias.gn)=0.30 v(xbias.gp)={vdd-0.30} v(xbias.rs)={vdd-0.07} v(xbias.sense)={vdd}
+        v(xbias.cg)={vdd-0.26} v(xbias.cd)={vdd-0.57} v(xbias.sum)=0.20 v(xbias.sref)=0.20
+        v(xbias.slope)={vdd-0.22} v(xbias.rising)=0 v(xbias.vflag)=0 v(xbias.ioflag)=0
+        v(xbias.supply_ok)={vdd} v(xbias.steady)={vdd} v(xbias.release_b)=0 v(por_n)={vdd}

.control
* Scalars live in const-plot vectors, which survive every op.
let diff = vector(129)
let total = vector(129)
let foldn_current = vector(129)
let high = 0
let code = 0
let bits = 0
let k = 0
let r_test = 0
let fold_v = 0
op
let high[0] = v(vdd_src)
let r_test[0] = v(rtest) / 1e-6
while code < 129
  let bits = code
  alter vd0 dc = (bits % 2) * high
  let bits = floor(bits / 2)
  alter vd1 dc = (bits % 2) * high
  let bits = floor(bits / 2)
  alter vd2 dc = (bits % 2) * high
  let bits = floor(bits / 2)
  alter vd3 dc = (bits % 2) * high
  let bits = floor(bits / 2)
  alter vd4 dc = (bits % 2) * high
  let bits = floor(bits / 2)
  alter vd5 dc = (bits % 2) * high
  let bits = floor(bits / 2)
  alter vd6 dc = (bits % 2) * high
  if code = 128
*   code 128 repeats code 127 with the half-LSB cell on
    alter vd0 dc = high
    alter vd1 dc = high
    alter vd2 dc = high
    alter vd3 dc = high
    alter vd4 dc = high
    alter vd5 dc = high
    alter vd6 dc = high
    alter vhalf dc = high
  end
  op
  let diff[code] = i(vm_p) - i(vm_n)
  let total[code] = i(vm_p) + i(vm_n)
  let foldn_current[code] = i(vm_n)
  if code = 64
    let fold_v[0] = v(foldp)
  end
  let code = code + 1
end
setplot const

* ---- figures ----
let lsb = (diff[127] - diff[0]) / 127
let iu = mean(total[0,127]) / 127
let dnl = vector(127)
let inl = vector(128)
while k < 128
  let inl[k] = (diff[k] - diff[0] - k * lsb) / lsb
  if k > 0
    let dnl[k - 1] = (diff[k] - diff[k - 1]) / lsb - 1
  end
  let k = k + 1
end
let half = foldn_current[128] - foldn_current[127]
let dnl_lsb = vecmax(abs(dnl))
let inl_lsb = vecmax(abs(inl))
let iu_na = iu * 1e9
let step_na = lsb * 1e9
let fs_na = mean(total[0,127]) * 1e9
let spread_pct = (vecmax(total[0,127]) - vecmin(total[0,127])) / mean(total[0,127]) * 100
let ihalf_na = half * 1e9
let half_ratio = half / iu
let iu_r_uv = iu * r_test * 1e6
echo "iu_na = $&iu_na"
echo "step_na = $&step_na"
echo "fs_na = $&fs_na"
echo "fs_spread_pct = $&spread_pct"
echo "dnl_lsb = $&dnl_lsb"
echo "inl_lsb = $&inl_lsb"
echo "ihalf_na = $&ihalf_na"
echo "half_ratio = $&half_ratio"
echo "iu_r_uv = $&iu_r_uv"
echo "fold_v = $&fold_v"
.endc
.end
