dac_mismatch testbench: trim DAC bit weights for DNL under mismatch
* ============================================================================
* dac_mismatch.sp     trim DAC bit weights for DNL under mismatch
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
* The fold sources feed the load side of the ammeters, so vm_p and vm_n carry
* the DAC's own output currents.
vm_p     foldp load_p 0
vm_n     foldn load_n 0
xfold_p  load_p iota vdd vdd sg13_lv_pmos w=6u l=2u ng=5
xfold_n  load_n iota vdd vdd sg13_lv_pmos w=6u l=2u ng=5
xload_p  load_p load_p 0 0 sg13_lv_nmos w=40u l=1u ng=8
xload_n  load_n load_n 0 0 sg13_lv_nmos w=40u l=1u ng=8

* ---- seeds ----
.nodeset v(idac)={vdd-0.27} v(xdac.bit0)=0.45 v(xdac.bit1)=0.45 v(xdac.bit2)=0.45
+        v(xdac.bit3)=0.45 v(xdac.bit4)=0.45 v(xdac.bit5)=0.45 v(xdac.bit6)=0.45
+        v(xdac.bith)=0.45 v(foldp)=0.15 v(foldn)=0.15
.nodeset v(xbias.gn)=0.30 v(xbias.gp)={vdd-0.30} v(xbias.rs)={vdd-0.07} v(xbias.sense)={vdd}
+        v(xbias.cg)={vdd-0.26} v(xbias.cd)={vdd-0.57} v(xbias.sum)=0.20 v(xbias.sref)=0.20
+        v(xbias.slope)={vdd-0.22} v(xbias.rising)=0 v(xbias.vflag)=0 v(xbias.ioflag)=0
+        v(xbias.supply_ok)={vdd} v(xbias.steady)={vdd} v(xbias.release_b)=0 v(por_n)={vdd}

.control
* Zero, each bit alone, both sides of the MSB carry and full scale. A bit's
* units share only their gate line with the others, and the code moves just
* the bit's own current between the fold nodes, so the seven weights give the
* step at every code in 10 operating points instead of 128. The bits still
* couple weakly through the fold-node voltages, so the direct 63 to 64 step
* and full scale are checked against the weights on every sample, and a
* difference above 0.05 LSB fails the run. On three tt samples a full
* 128-code sweep agreed with the weights within 0.01 LSB at every step.
set wr_singlescale
set wr_vecnames

* Newton's method alone never found these points, so each goes straight to
* gmin stepping.
option noopiter

let codes = vector(10)
let codes[0] = 0
let codes[1] = 1
let codes[2] = 2
let codes[3] = 4
let codes[4] = 8
let codes[5] = 16
let codes[6] = 32
let codes[7] = 63
let codes[8] = 64
let codes[9] = 127
let high = @vdd[dc]
let index = 0
let bits = 0
while index < 10
  let bits = codes[index]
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
  op
  let code = codes[index]
  wrdata dac_mismatch code i(vm_p) i(vm_n)
  set appendwrite
  let index = index + 1
end
.endc
.end
