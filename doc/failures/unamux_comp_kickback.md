# unamux_comp: offset from unbalanced kickback

## Failure

With the VMID-side input of the StrongARM on the divider node itself (0.20 pF cap_cmim), the comparator decided 0 for a +1 mV step at tt in the comp testbench. The comp_offset testbench found a systematic trip point of +3.7 mV.

## Cause

When the strobe rises, the tail node falls by about 0.3 V and couples through the gate-source capacitance of both input devices. At tt the kick was -40 mV on the sense node and -32 mV on VMID. VMID had more capacitance than sense (the divider and its rhigh parasitics in addition to the 0.20 pF), so the common kick turned into about 8 mV between the inputs during evaluation.

## Fix

The decoupling was first cut to 0.15 pF, which balanced the two kicks to within 0.1 mV of each other. VMID was still pulled by the OUT swing of phase A through C_AC, however, and was recovering at release, so at ss_cold the effective input at the strobe was +3.4 mV and -3.7 mV for steps of +1 mV and -1 mV. The reference input now sits on its own 0.185 pF cap_cmim (ref), reset to VMID by a copy of the sense switch on the same rst. Both inputs freeze the same VMID at release, and the ref capacitance matches C_AC in series with the 2 pF load. The comp_offset testbench then gives 0.12 mV at tt, 0.27 mV at ss_cold and -0.09 mV at ff_hot, and the comp testbench sees 1.08 mV and -0.94 mV at the strobe for steps of +1 mV and -1 mV at tt.
