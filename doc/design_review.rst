.. ============================================================================
.. design_review.rst     plan review findings and what covers them
.. ============================================================================

UNAMUX design review
====================

1 Findings on the plan
----------------------

The plan was reviewed before design work by reading and hand calculation.
Each finding below is listed with the change it caused and the test or run
that covers it now. Where the covering part is not built yet, the entry
names it and the item stands in the pending list of the sign-off.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - gmb was taken as 0.3 gm. The tables over VBS give gmb/gm of 0.16 to
       0.21 for sg13_lv_pmos at 27 C over the input range (0.18 at the
       calibration point), so every input-referred figure is referred
       through gm/gmb of 5 to 6, not 3.3.
     - fatal
     - Sized from gmb/ID. The plan's own correction to 0.12 to 0.15 was
       itself low, and the tables replace it.
     - tools/gmid.py tables and their summary (``make gmid``), the
       offset_dc bench (pre-trim offset and trim cover), the noise bench
   * - R2
     - No power-on reset: with EN tied high while VDD ramps no flop is
       reset, and with CLK stopped after READY, EN low never reaches the
       logic.
     - fatal
     - Asynchronous reset from EN low or POR, released through a two-stage
       synchroniser; READY and the switch enables clear at once.
     - logic bench (Icarus run from unknown state with EN high, and EN
       pulsed low with the clock stopped); channel_ramp bench with EN tied
       to VDD and VDDIO last over 100 us (en_ramp_ready, en_ramp_error at
       ss_cold and ff_hot)
   * - R3
     - A DC-coupled comparator moved the decision threshold by
       (abs(Vin - VMID) + Vos)/A, 0.6 to 0.7 mV at the ends of the range.
     - serious
     - OUT reaches the comparator through C_AC, reset to VMID in phase A.
       The reference input samples VMID through a matched switch onto its
       own capacitor, because VMID itself is pulled by the phase-A swing.
     - comp bench; offset_cal on a 0.25 V and a 0.9 V channel at ss_cold
       and ff_hot (cal_ends row)
   * - R4
     - A temperature-flat DAC current loses a quarter of its weight against
       gmb from -20 to 105 C.
     - serious
     - The DAC unit current is a flat voltage across rhigh, following 1/R
       like gmb.
     - trim_cover at three corners (offset_dc bench); the model's drift
       figure (stretch) misses at 2.3 mV against 1.5 mV at every corner,
       because the trim step still falls by 15 % from -20 to 105 C (failure
       note on the trim weight's drift)
   * - R5
     - Seven decisions against a fixed threshold leave up to one LSB.
     - serious
     - A half-LSB cell is on only while comparing.
     - offset_cal; dac block bench (nominal DNL); dac_mismatch bench, DNL
       over 30 mismatch samples (dac_dnl row, missed at ss_cold and listed
       as pending)
   * - R6
     - S_FB opening and S_SHORT closing on one edge left INN floating.
     - serious
     - Make before break: S_SHORT closes half a cycle before S_FB opens,
       and opens on the strobe's edge, half a cycle before S_FB closes
       again.
     - the logic's switch outputs are the AND of a rising-edge and a
       falling-edge register; the order of the edges is checked at every
       edge by the logic's self-checking bench (logic_bench row), and its
       planted fault (S_SHORT one cycle late) fails that row
   * - R7
     - reference_start could pass with a dead reference (two leakage
       currents give 1.00).
     - serious
     - refstart seeds its operating point at the on-state with .nodeset,
       prints that current, and prints no ratio below half the expected
       current; a second .op from the zero state shows the start-up.
     - refstart bench at both ramps; the reference_start_time row (1 us
       ramp); the planted fault that removes the start-up branch fails
       that row
   * - R8
     - The phase-margin worst case lay outside its bench.
     - serious
     - The loop bench sweeps the input at 0.25, 0.6 and 0.9 V and prints
       the worst margin.
     - loop bench at 1 and 3 pF, every corner
   * - R9
     - The slew budget used the falling edge.
     - minor
     - Rising slew is budgeted as I2/(CL + Cc) at ss_cold.
     - settle bench at ss_cold
   * - R10
     - A binary DAC at 0.5 LSB DNL needs 3200 um2 of unit gate.
     - minor
     - Not adopted, because a binary DAC is required. DNL is held at 0.7
       LSB at 3 sigma with 15 um2 units.
     - dac_mismatch bench (dac_dnl row)

2 Cases from a second review
----------------------------

A second reading of the plan raised four cases. Each was checked against
the design as built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Three cycles a bit leave phase A 1 us to bring OUT back from the rail
       that the previous trial left. At ss_cold with 2 pF the second stage
       is still recovering when S_FB opens, so a bit can be decided by the
       recovery and not by the residual offset.
     - serious
     - Four cycles a bit: S_FB closes on a rising edge and phase A lasts
       2 us before S_SHORT closes; S_FB opens half a cycle later, phase B
       lasts 1 us to the strobe, and S_SHORT opens on the strobe edge. The
       start-up wait is 2 cycles, so READY comes 35.5 us after the reset
       is released.
     - phase_a_recovery row (recovery from VSS and from VDD within 2 us)
       at every corner; ready row of the channel bench
   * - S2
     - A POR that watches only the reference current releases while VDDIO
       (or a slowly ramping VDD) is still too low for the switches or the
       OTA, and the calibration stores an arbitrary code.
     - serious
     - POR is released only when the reference current is up and
       detectors show VDD and VDDIO high enough.
     - por_vdd, por_vddio and por_steady rows (VDD and VDDIO ramps of 1
       and 100 us, both orders, EN tied to VDD); channel_ramp bench in
       both orders (en_ramp_ready, io_first_ready)
   * - S3
     - A channel outside 0.25 to 0.9 V during calibration gives an
       arbitrary trim, and READY still rises.
     - serious
     - The selected channel must stay within 0.25 to 0.9 V from EN to
       READY, and EN must be pulsed again if it did not. This is stated in
       the port table of the README and will be in the datasheet.
     - no run; the rule is documented
   * - S4
     - With SEL changed during calibration, READY rose while OUT was still
       on the old channel.
     - serious
     - The live SEL is applied from the start of the final step, so OUT
       settles on it before READY rises. A SEL change after READY needs
       the settling time of the settle row.
     - logic reset run (sequence); channel_sel bench, SEL moved from 0.6 V
       to 0.9 V during calibration (sel_change row at tt and ss_cold)

3 Findings of the first build
-----------------------------

Building the blocks raised two more faults of the plan, listed below with
their fixes. Each has a failure note of its own.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The DAC master's gate carries all 128 unit gates (about 6 pF) and ran
       at 17 nA, so the trim current needed about 100 us after EN to settle,
       while the SAR decides its second bit 11 us after EN.
     - fatal
     - The master runs at 200 nA with a start assist in the bias, and the
       CTAT loop of the DAC reference gets a pull-down until the start-up
       flag rises.
     - dac_start row (0.5 % within 10 us of EN) at every corner
   * - B2
     - At ss_cold the VDD-rising detector of the power-on reset waited on
       the slow CTAT loop after EN and dropped por_n again, so the logic
       restarted and READY came 40.5 us after EN.
     - serious
     - The same CTAT pull-down; por_n now rises once, 0.7 us after EN.
     - ready row of the channel bench at ss_cold

4 Review of the first channel
-----------------------------

The first channel that ran in CI was reviewed by reading its cells, logic
and benches, and by short decks at tt. The cases and their repairs are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - With VDDIO up and VDD still off, every switch conducted, and 15.6 uA
       flowed between a 0.9 V and a 0.25 V source through one slice.
     - serious
     - A capacitor from the shifter's inverted node to VDDIO and a small
       pull-down of the switch gate hold the switch off from VDDIO alone.
     - switch_unpowered row at every corner; channel_ramp bench with VDDIO
       first (io_first_inputs, io_first_ready, io_first_error at tt)
   * - V2
     - The VDD-rising detector stayed armed after release, so a 50 mV
       supply step reset a calibrated channel.
     - serious
     - The slope detector acts only up to the first release; the level
       detectors remain as the brown-out reset, and their thresholds are
       held under the rated supplies.
     - por_disturb_dips, por_vdd_level, por_vddio_level and their sigma
       rows (por and por_levels benches)
   * - V3
     - The loop figure took the first unity-gain crossing only.
     - minor
     - The worst margin of every crossing is kept.
     - test_loop_takes_worst_of_three_crossings
   * - V4
     - offset_cal parked every other channel at the calibrated 0.6 V.
     - minor
     - The other channels sit at 0.25 and 0.9 V.
     - offset_cal bench

5 Repairs of the first channel
------------------------------

The same review asked for the repairs below. Each is covered as listed.

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Case
     - Repair
     - Covered by
   * - The gain, settle, loop and noise benches reached their operating
       point only through the transient fallback.
     - The comparator's reset and divider are held on in the follower and
       broken-loop fixtures, so no coupling node floats; gmin stepping
       then converges at every corner.
     - loop_operating_point and noise_operating_point rows (OUT against
       its input at the operating point of each .ac and .noise run)
   * - Phase margin had 4.2 degrees to spare before any parasitic.
     - The OTA is drawn and extracted. The drawn fold nodes cost 3.3
       degrees at ff_hot with 3 pF, and a larger output stage (7.0 uA)
       restores 52.5 degrees there.
     - phase_margin on the extracted OTA in the channel's sign-off;
       ota_phase_margin in the OTA's own sign-off
   * - Noise was 96.7 uVrms at ss_cold against the 80 uVrms stretch row.
     - One analysed attempt: the fold mirror is degenerated by 65 kOhm.
     - noise row (stretch); failure note on the attempt
   * - READY rose to 0.19 V during the 1 us supply ramp.
     - A real path in the output buffer, not the bridge; a 24 fF capacitor
       holds it under 30 mV.
     - ready_powerup row (powerup bench, 5 ns step through the ramp)
   * - phase_a was loaded without the comparator and recovered toward
       0.6 V only.
     - The comparator and its reset load OUT as in the channel, and four
       cases recover from either rail toward 0.6 and 0.25 V.
     - phase_a_recovery row
   * - The CTAT loop and the DAC line's start assist had no stability
       figure.
     - A step response of each loop.
     - ctat_loop_overshoot and dac_assist_pulses rows (bias_loops bench)
   * - Regular arrays were typed out by scripts that were not kept.
     - tools/gen_bias_units.py and tools/gen_dac_units.py print them.
     - tests that compare their output with the cells

6 Review of the built specification
-----------------------------------

The channel as built, with the OTA drawn, the model, the logic's bench and
flow and the datasheet (commit e63aebb), was reviewed by reading it and by
short runs outside the project. The finding N1 below is repaired, and F10
and D1 from later reviews of the sign-off. The other findings (F1 to F7)
are not repaired yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - On a fresh clone ``make channel`` stopped for want of the OTA's GDS,
       since its target did not depend on the layout, and on a fresh
       machine neither README command installed pytest or gdstk.
     - serious
     - ``make channel`` depends on ``deps``, ``rtl`` and ``layout``;
       ``make check`` reaches ``deps`` through ``all``. ``deps`` installs
       the packages pinned in requirements.txt and patch.
     - ``make channel`` as the first command on a fresh clone of c494313,
       and ``.ci/run`` (``make check``) on a fresh clone of 64eccd7, each
       with pytest and gdstk removed first
   * - F10
     - The core current row counts no logic; the routed logic, clocked
       after READY, drew 0.975 uA at tt, 17.93 uA in all.
     - serious
     - Registers clock-gated outside RUN (sg13g2_lgcp_1): 0.046 uA,
       17.00 uA in all.
     - logic_current row; core_current_with_logic_ua goal
   * - D1
     - Conditions unstated: noise met only at 0.6 V input (87.0 uVrms at
       0.9 V, ss_cold); ready taken with EN 4 us after the ramps;
       en_ramp_ready from a 100 us VDDIO ramp.
     - minor
     - Conditions stated in the README and datasheet.
     - documents only
