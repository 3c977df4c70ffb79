# unamux_ota: phase margin at ff_hot

## Failure

The first cut (Cc 1 pF, 3.5 uA second stage, self-cascode sinks of 144 um2 a side) had 51 degrees at tt with 2 pF and 27 degrees at ff_hot with 3 pF, both at a 0.25 V input.

## Cause

The bias follows T/R, so the unity-gain frequency moves by close to five times between ss_cold at 0.9 V and ff_hot at 0.25 V, while the fold node and mirror poles are set by the large sink and mirror areas. At ff_hot the first stage alone lost 37 degrees at 3 MHz.

## Fix

The sink units shrank to 1u/12u and 1u/6u, the mirror to 8u/2u, the second stage went to 5.3 uA, Rz to 33 kOhm and Cc to 0.83 pF. The worst case is now 54 degrees at ff_hot, 0.25 V and 3 pF, at the cost of a pre-trim offset sigma near 2.2 mV at tt.

## Run

`loop` at ff_hot with cload 3e-12 (pm_deg): 27.4 degrees for the first cut, 54.3 degrees now.
