Design review of the plan
=========================

The plan was reviewed before any circuit was designed, by hand calculation only, and a second set of
cases was raised later against the plan and the specification. The table keeps each failing case,
how serious it was, what we changed, and the test or run that covers it. "Row" names a row of
``signoff/homeward_rail.toml`` or of the locked limits it includes. Every state below is on the
schematic netlist; the drawn core is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - R1
     - Nulling zero on the light-load pole lets the loop cross 0 dB again near 15 to 20 MHz, where the
       inner Miller loop peaks.
     - serious
     - Rz zero at about 4 times the zero-load unity gain, with beta gm1 Rz at 0.28 to 0.30 (Rz 15.7 kOhm,
       Cc 4 pF, gm1 near 37 uS). The buffer follower was made smaller to damp the inner loop.
     - Row phase_margin (every crossing printed by the stb bench) and row full_load_ring (10 to 10.5 mA
       in 10 ns). Both met at every corner; one crossing at every load.
   * - R2
     - A margin read at the first crossing, with a resistive load, passes an oscillating loop.
     - serious
     - stb.pm_deg is the worst margin over every downward crossing, and a gain at or above 0 dB where
       the phase passes -180 deg reads as a negative margin. Loads are current sinks in stb.
     - pytest cases of a 45 deg two-pole loop, a loop whose second crossing sets the margin, and a
       three-pole loop that fails. A 120 Ohm load gave 97.5 deg against 98.8 deg for the sink at 10 mA,
       tt, in a development run outside the project.
   * - R3
     - Voltage injection at the break leaves out the divider/EA-input pole.
     - minor after R1
     - The fb side of the break is loaded by an idle copy of the amplifier with its own bias.
     - stb bench. Without the copy the tt margin at 0 mA read 64.1 deg, with it 62.7 deg, in a
       development run outside the project.
   * - R4
     - PG rises and falls again on a quick re-enable.
     - serious
     - pgood holds PG low after each EN rise until a 1/30 replica of the pass device conducts about
       10 uA, and a latch releases the hold once per enable.
     - Rows rewake_single_pg_edge and rewake_vout_after_pg (EN low for 0.2, 1 and 5 us at 0 and 10 mA).
       Met at every corner.
   * - R5
     - PG drops during an undershoot that is inside the specification.
     - serious
     - PG compares the 14/26 tap while low and the 16/26 tap while high, so it rises near 93.7% of 1.2 V
       and falls near 0.97 V.
     - Rows pg_rise_threshold, pg_fall_threshold and loadstep_pg_held. Met at every corner. The wake-up
       case whose load step starts at the PG edge is not built yet.
   * - R6
     - The bias guard blocks every bench that starts in power-down.
     - minor
     - Benches that start in power-down print the bias with EN low and after EN rises, and only the
       second gates the figure; pd applies only the first.
     - function, wakeup, bias and pd benches print both lines.
   * - R7
     - An ideal current-sink load drags VOUT below VSS in power-down.
     - minor
     - Transient loads are an hv NMOS mirror that collapses near 0 V.
     - wakeup prints vout_at_en_mv (below 0.01 mV at tt).
   * - R8
     - The offset budget counted the input pair alone.
     - serious
     - Pair 72 um2, fold sinks 216 um2 at L of 12 um, loads 36 um2.
     - Row ea_offset (20 samples at tt) and the locked VOUT mismatch rows at every corner. Met.
   * - R9
     - Wake-up steps were budgeted at typical currents.
     - minor
     - Steps taken at slow_cold currents.
     - wakeup prints bias_us, pass_us, vout93_us and wake_us. Worst wake-up 3.7 us at slow_cold.
   * - R10
     - The quiescent budget left out branches.
     - minor
     - The budget lists cascode bias, start-up and the pgood output stage.
     - iq prints each block's share beside iq_ua.
   * - R11
     - The output capacitor needs 18 or more MIM devices.
     - minor
     - 18 units of 74.5 by 74.5 um, each with its strap estimate.
     - Unit count and area in the datasheet; outstage bench prints cout_pf.
   * - R12
     - CI time is dominated by the mismatch rows.
     - minor
     - dcreg takes an operating point and a DC sweep; the planted fault aims at the short vout_low row.
     - The time of a whole run on two cores is in the README.
   * - D1
     - VOUT had no limit on the powered domain's own capacitance. With 500 pF more on VOUT at 0 mA the
       margin falls to 30.5 deg at fast_hot.
     - serious
     - The port table allows at most 100 pF of domain capacitance on VOUT.
     - Rows phase_margin_domain, undershoot_domain and wakeup_domain at 100 pF. Met at every corner,
       lowest margin 48.0 deg at fast_hot.
   * - B2
     - PG goes high with VOUT near 0 V while VIN ramps with EN tied to VIN; VOUT then overshoots to
       1.27 V.
     - serious
     - The uvlo block makes ena from EN and VIN, and every other block takes its enable from ena
       (doc/failures/pgood_power_on.md).
     - Rows poweron_single_pg_edge, poweron_pg_honest, poweron_vout_peak and poweron_regulate, 10 and
       200 us ramps at every corner. All met except poweron_vout_peak at fast_hot with the 10 us ramp,
       1.261 V, from line-ramp tracking (doc/failures/line_ramp_tracking.md, signoff/pending).
   * - B7
     - pgood and the other schematic blocks had no estimated wire loads.
     - minor
     - Wire estimates in ip/pgood.spice and ip/uvlo.spice.
     - Every bench that includes them; pgood bench rows at tt and slow_cold.
   * - U1
     - A 2.20 to 2.40 V window cannot be held without a reference.
     - serious
     - The rising threshold lies between 1.90 and 2.45 V. The trip is two diode drops plus a scaled
       density step, so temperature cancels to first order.
     - Row uvlo_rise, 20 samples at every corner: 2.024 to 2.292 V (mean and 3 sigma).
   * - U2
     - A lagging VREF defeats the lock-out and PG.
     - serious
     - uvlo uses no VREF; the datasheet states that VREF must be valid before VIN reaches 1.90 V
       where EN is tied to VIN.
     - poweron bench ramps VREF with VIN, valid from VIN = 1.5 V.
   * - U3
     - The lock-out's own figures had no bench and its falling side was never run.
     - serious
     - uvlo bench with the real ena and enb gate load, sweeps up and down, EN pulses and a DC start-up
       check; a falling ramp in poweron.
     - Rows uvlo_rise, uvlo_fall_floor, uvlo_hysteresis, uvlo_off_current, uvlo_fall_delay and
       uvlo_rise_delay. Met at every corner; falling threshold at least 1.830 V and hysteresis at least
       0.117 V (mean - 3 sigma).
   * - U4
     - The 0.3 us allowance read for both EN edges.
     - minor
     - EN falling drives ena low through the output NAND alone.
     - Row uvlo_fall_delay, 5.4 to 6.6 ns, and row uvlo_rise_delay, 0.023 to 0.044 us.
