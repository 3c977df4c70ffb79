# Benches: the routed logic on transistors stopped at clock edges

## Failures

The first form of the logic_current bench ran the routed logic (about 2,600 PSP devices) on transistors through a whole calibration, 40.6 us at tt with reltol 1e-4, and read its current over two CLK periods after READY. Each run took 11 to 15 CPU-minutes. The settings below were each tried on the gated netlist and some on the netlist clocked after READY.

| Setting | Netlist | What it did |
|---------|---------|-------------|
| Kit buffers on every input, source edges of 1 ns, KLU or the default solver | gated | 16 of 16 runs stopped with 'Timestep too small' between 0.2 and 31.5 us, also with cshunt of 0.01 fF, rshunt of 1e13 or 1e14 Ohm, gmin 1e-11, vntol 1e-5 or 1e-4, maxord 1, trtol 1, abstol 1e-11, edges of 5 ns, or a sine or tanh clock |
| The same, KLU or the default solver | clocked | 3 of 3 runs passed (0.9706 uA); with cshunt or rshunt 3 of 3 runs stopped |
| Static inputs through 500 Ohm, CLK from a kit buffer, source edges of 1 ns | gated, clocked | 4 of 4 runs of the gated netlist stopped, 2 of 2 of the clocked one passed |
| Every input through 500 Ohm, source edges of 1 ns | gated | 1 of 4 runs stopped; the others read 0.0478 uA |
| Kit buffers on every input, source edges of 50 ps | gated, clocked | 3 of 4 runs stopped |
| Static inputs through 500 Ohm, CLK from a kit buffer, source edges of 50 ps | gated, clocked | 3 of 6 runs of the gated netlist stopped, the others read 0.0460 to 0.0463 uA; 1 of 2 of the clocked one stopped |
| reltol 1e-3 with KLU | clocked | the registers took a wrong state at the edge that raises READY, and READY never rose |
| A charge floor of 1 pC | clocked, first 6 us | the current moved by up to 11 % |

A run to 6 us at reltol 1e-5 read the current within 0.5 % of the run at 1e-4.

## Cause

Every stop came at a CLK edge, at the source's breakpoint or 0.3 ns after it, and the step fell to about 6e-20 s. The node that ngspice named was the first one in its list (en, clk or the first cell's inner node), so the whole solution failed there, not one node. The mechanism was not found. A copy of the kit's models with the induced gate noise switched off (swign 0, the PSP noise network whose conductance is 1e40 S in some regions) stopped too, so that network alone is not the cause. Slow clock edges made stops more frequent and fast ones less frequent, and resistors in place of kit buffers on the static inputs made them less frequent. The gating cell, through which the clock now passes before the tree, made them far more frequent than on the netlist clocked after READY.

## Fix

The bench starts the routed netlist in its state after READY and simulates 3.3 us, about seven CLK edges. The state comes from the same routed netlist in Icarus on the kit's cell models, sampled 1.75 us after READY with CLK low. Each register's inner nodes are set from a template, one run of the extracted register cell alone clocked to 0 and to 1, and the bench fails if any register's Q differs from its state at the end. CLK comes from a kit buffer with 50 ps source edges, and the static inputs through 500 Ohm.

The short run reads 0.04599 uA on the gated netlist and 0.97475 uA on the clocked one, against 0.04605 and 0.97460 uA from the whole transients with the same drivers. Over print steps of 43 to 50 ns the gated netlist stopped at the 2.25 us edge at 44, 45 and 48 ns and read 0.04599 to 0.04626 uA at the others, and the clocked one passed at all eight (0.9732 to 0.9748 uA). A stopped run is repeated at the next print step of a fixed list, and the bench fails when every step stops. With the flow and the extraction a run costs about 2.2 CPU-minutes.
