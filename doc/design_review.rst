Design review of the plan
=========================

The plan was reviewed before any circuit was designed, by hand calculation only, and a second set of
cases was raised later against the plan and the specification. The first circuit and the lock-out
change were reviewed again (cases B and U), then the extension plan for the fast transient path and
the drawn macro (cases E, with the lesser remarks as E6 to E8) and the drawn core with its model
(cases F). The table keeps each failing case, how serious it was,
what we changed, and the test or run that covers it. "Row" names a row of
``signoff/homeward_rail.toml`` or of the locked limits it includes. A state marked extracted comes
from benches that simulate the drawn core (bias, ea, buffer, miller, divider) from its Magic
extraction with the rest on the schematic, which is how ``signoff run`` runs every row.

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
       gm1 near 37 uS, Cc now 3.2 pF after B9). The buffer follower was made smaller to damp the inner
       loop.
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
     - Rows pg_rise_threshold, pg_fall_threshold and loadstep_pg_held, and rows wakestep_pg_held and
       wakestep_vout_after_pg, whose 0.1 to 10 mA step in 1 us starts at the PG rising edge after
       wake-up (benches/wakestep.sp). All met at every corner in the CI run of commit f62bb93, with VOUT
       no lower than 1.088 V once PG is high, at slow_hot.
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
     - The iq_shares bench prints each block's share on the schematic (see B8).
   * - R11
     - The output capacitor needs 18 or more MIM devices.
     - minor
     - 18 units of 74.5 by 74.5 um, each with its strap estimate.
     - Unit count and area in the datasheet; outstage bench prints cout_pf.
   * - R12
     - CI time is dominated by the mismatch rows.
     - minor
     - dcreg takes an operating point and a DC sweep; the planted fault aims at the short vout_low row.
     - The time of a whole CI run on eight cores is in the README. No run on two cores was made.
   * - D1
     - VOUT had no limit on the powered domain's own capacitance. With 500 pF more on VOUT at 0 mA the
       margin falls to 30.5 deg at fast_hot.
     - serious
     - The port table allows at most 100 pF of domain capacitance on VOUT.
     - Rows phase_margin_domain, undershoot_domain and wakeup_domain at 100 pF. Met at every corner,
       lowest margin 47.2 deg at fast_hot in the CI run of commit f62bb93.
   * - B1
     - The amplifier swing row could not fail: out sat at VIN in open-loop saturation, and a copy with
       the PMOS loads in triode still met it.
     - serious
     - ea.headroom_v is VIN minus the highest out at which the loaded gain from a DC sweep of the input
       difference is still 60 dB. The loads went to 32/2 um and the cascodes to 40/1 um so the stage
       keeps its gain near VIN (doc/failures/ea_load_headroom.md).
     - Row ea_headroom at every corner, and the planted fault ea_cascode_bias_triode.patch, which the
       row must catch. Met on the extracted core, worst 0.356 V at fast_hot in the CI run of commit f62bb93, and the fault fails the row there.
   * - B2
     - PG goes high with VOUT near 0 V while VIN ramps with EN tied to VIN; VOUT then overshoots to
       1.27 V.
     - serious
     - The uvlo block makes ena from EN and VIN, and every other block takes its enable from ena
       (doc/failures/pgood_power_on.md). Its PMOS mirror is degenerated so that the macro's operating
       point converges (doc/failures/uvlo_false_trips.md).
     - Rows poweron_single_pg_edge, poweron_pg_honest, poweron_vout_peak and poweron_regulate, 10 and
       200 us ramps at every corner. All met at every corner in the CI run of commit f62bb93. The highest VOUT is 1.213 V at fast_hot with the 10 us ramp, after the amplifier's line feed-forward (doc/failures/line_ramp_tracking.md).
   * - B3
     - ring_decay returned 0 when it found fewer than two swings, so a sustained oscillation passed.
     - serious
     - The measure counts swings above a 0.5 mV floor over 6 us, returns at least 1 when the settled
       tail still moves, and raises when the output neither rings nor settles.
     - pytest cases of sustained 40 mV at 0.8 and 1.5 MHz, a ring with a damping ratio of 0.05 at
       2 MHz, a flat output and an unsettled recovery, all failing, and two damped rings that pass.
       Row full_load_ring. Met at every corner in the CI run of commit f62bb93.
   * - B4
     - loop.margins read 269.5 deg for a positive-feedback loop.
     - serious as a measurement
     - margins raises unless the return ratio at the lowest frequency has a positive real part within
       45 deg of 0 deg, and the stb sweep starts at 0.1 Hz, a decade below the first pole.
     - pytest cases of a positive-feedback loop and of a sweep that starts above the first pole, both
       failing. Every stb run passes the check.
   * - B5
     - The slow and hot corner was missing.
     - serious for margins
     - slow_hot is the fourth corner of the lock, and every row runs there.
     - Every row at four corners; the crossed corners of ``make crossings`` are in doc/crossings.md.
   * - B6
     - The bias bench under-loaded nb, and the start-up note claimed no overshoot.
     - minor
     - The bench carries the macro's own devices on pb and nb and 100 fF of wire each.
       The corrected bench showed 22.7% overshoot at a crossed corner, so the start-up kick is now faded by a diode replica and a boost is released at the working point (doc/failures/bias_kick_overshoot.md).
     - Row bias_startup, its mismatch row bias_startup_mismatch (20 samples at every corner) and
       row bias_overshoot (at most 25%). All met in the CI run of commit f62bb93, with start-up at most 1.79 us, 2.24 us over mismatch, and no overshoot.
   * - B7
     - The core and pgood had no estimated wire loads.
     - minor, serious after extraction
     - The drawn core brings its extracted wiring into every bench. pgood keeps its estimate in its
       file.
     - Every row runs on the extracted core. pgood and uvlo carry their wire estimates in their files
       (the PG pin, the replica gate spur, the tap and VREF lines, ena and each internal node).
   * - B8
     - The quiescent bench read device names that an extracted core renumbers.
     - minor
     - iq rests on the supply current, VOUT and the schematic bleed. The shares moved to the iq_shares
       bench, which runs on the schematic only.
     - Row quiescent on the extracted core. 96.9 uA at tt in the CI run of commit f62bb93.
   * - B9
     - Load-release overshoot had no row, and read 164 mV at slow_hot.
     - minor
     - Cc went from 4.0 to 3.2 pF and the bleed from 30 to 40 uA, the third of three recorded
       attempts (doc/failures/load_release_overshoot.md).
     - Row loadstep_overshoot at every corner. Met with 0.34 mV to spare, 149.66 mV at slow_hot in the CI run of commit f62bb93.
   * - B10
     - Quiescent current at fast_hot exceeds 100 uA.
     - minor
     - None required, since the specification limits it at typical. The datasheet states it.
     - 128.6 uA at fast_hot on the extracted core (``signoff sim signoff/homeward_rail.toml iq --corner
       fast_hot``), stated among the datasheet's known limits.
   * - B11
     - Phase margin falls below 45 deg between 100 and 200 pF of domain capacitance.
     - minor
     - None required, since the port table allows 100 pF. The datasheet states it.
     - Rows phase_margin_domain, undershoot_domain and wakeup_domain at 100 pF. Met, lowest margin 47.2 deg at fast_hot in the CI run of commit f62bb93.
   * - U1
     - A 2.20 to 2.40 V window cannot be held without a reference.
     - serious
     - The rising threshold may lie anywhere from 1.90 to 2.45 V. The trip is two diode drops plus the
       string current times its resistance, set where a density step matches the drop across the
       bottom resistor, so temperature cancels to first order.
     - Rows uvlo_rise, uvlo_fall_floor and uvlo_hysteresis, 20 samples at every corner. Met at every corner in the CI run of commit f62bb93, with rising thresholds up to 2.399 V at slow_hot, falling thresholds down to 1.966 V at fast_hot and hysteresis down to 0.120 V at slow_cold. At the crossed corners the lowest rising threshold is 1.933 V (doc/crossings.md).
   * - U2
     - A lagging VREF defeats the lock-out and PG.
     - serious
     - The lock-out uses no VREF, and the datasheet states that VREF must be valid before VIN reaches
       1.90 V where EN is tied to VIN.
     - The poweron bench ramps VREF with VIN, valid from VIN = 1.5 V. The poweron rows hold at every corner in the CI run of commit f62bb93, and the datasheet's pin section states the VREF condition.
   * - U3
     - The lock-out's own figures had no bench and its falling side was never run.
     - serious
     - A uvlo bench with the real enable gate load, VIN up and down, EN pulses and a DC start-up
       check, and a falling ramp in the poweron bench.
     - Rows uvlo_rise, uvlo_fall_floor, uvlo_hysteresis, uvlo_off_current, uvlo_fall_delay and
       uvlo_rise_delay. Met at every corner in the CI run of commit f62bb93. At the crossed corner slow_low_rc uvlo_rise_delay reads 0.346 us (signoff/pending).
   * - U4
     - The 0.3 us allowance read for both EN edges.
     - minor
     - EN falling drives ena low through the output gate alone.
     - Rows uvlo_fall_delay (20 ns) and uvlo_rise_delay (0.3 us at the corner's supply). Met in the CI run of commit f62bb93, EN fall to ena at most 6.6 ns and EN rise at most 0.196 us at slow_cold.
   * - U5
     - slow_hot is not the corner of least bias current.
     - minor
     - The reason given for slow_hot is its measured undershoot and overshoot, and slow_cold stays the
       budget corner for bias current and pass drive.
     - The README's corner table gives each corner's reason. Done.
   * - E1
     - A sink on VOUT cannot bring the load release to 100 mV, since at slow_hot the pass still carries
       about 3 mA when the gate stops 0.13 V short.
     - serious
     - The boost block acts on the pass gate in both directions. Its release path mirrors the rising
       side of a class-AB common-gate pair, fed from VOUT through 4 pF, 130 times onto the gate, with
       no static output current. Tens of microamperes were needed, not the 2 uA first budgeted, because
       the buffer's follower stays on and absorbs a small gate current (doc/failures/boost_sensing.md).
     - Rows loadstep_overshoot (100 mV) and loadstep_undershoot_margin (100 mV) at every corner.
       Met at every corner: overshoot 78.4 to 95.1 mV and undershoot 75.2 to 98.0 mV, worst at slow_hot (CI run of commit 07fb0ee).
   * - E2
     - The line step is set by the feed-forward's half-unit sink, which the boost cannot reach.
     - serious
     - The feed-forward has two class-A paths, each without limit in one direction: Cff of 1.6 pF into the common-gate device on the output, and Crise of 0.53 pF through a PMOS diode copied three times into the load. The diode class-AB of the plan was tried first and read 66 to 102 mV on the rising edge, since ff must rise about 0.2 V before the diode takes the excess (doc/failures/line_step.md).
     - Rows linestep_deviation (60 mV) and linestep_pg_held at 0 and 10 mA, every corner. Met at every corner, at most 25.7 mV (slow_cold, 0 mA), with PG held (CI run of commit 07fb0ee). It was 51 to 125 mV before.
   * - E3
     - A 90 uA quiescent budget had no source, and cutting the bleed fails the 100 pF margin.
     - serious
     - No quiescent row tighter than the specification's. The boost rests at 1.15 to 2.32 uA with every
       branch and mirror counted, and no other block's share grew.
     - Row quiescent at tt. Met, 98.5 uA at tt in the CI run of commit 07fb0ee, where it read 96.9 uA before the boost. The boost rests at 1.8 uA and the amplifier at 18.8 uA against 18.9 uA before (iq_shares bench at tt, schematic).
   * - E4
     - The droop capacitor's power-down charge reaches the gate at the next EN rise.
     - serious
     - The coupling node and the pair's bias are parked at VSS while en is low. Both outputs are held
       off until ready (the pgood hold release), and the release output for about 3 us more, so the
       wake-up ramp of VOUT is not taken for a load release (doc/failures/boost_wake_and_power_down.md).
     - Row rewake_vout_peak (1.236 V) at 0 and 10 mA with EN low for 0.2, 1 and 5 us, and row
       power_down. Met at every corner, at most 1.2067 V (fast_hot, 0 mA, 5 us off) in the CI run of commit 07fb0ee, with one PG edge each time. Without the release arming it read up to 1.266 V.
   * - E5
     - Drawing every leaf voids the benches whose guards read devices inside bleed, and the model
       bench's meter edits a netlist line.
     - serious
     - Every bench's bias guard reads nb through a 2u/4u NMOS of the bench's own (benches/fixture.inc),
       the iq row rests on the supply current alone, and the model bench assembles the loop's blocks
       with a zero-volt meter in the pass device's source lead, held to homeward_rail_loop's block list.
       The top-level wrapper and EXTBlock on the assembled GDS come with the drawn macro.
     - Every row of the CI run with the new guards. The wrapper and the assembled GDS are open with the
       drawn macro.
   * - E6
     - The droop loop's margin at rest understates the paths' gm during an event.
     - minor
     - The faststep bench reads the ring after each edge, and the boost loop has its own stability bench
       with a break on sense.
     - Rows faststep_ring and boost_phase_margin. faststep_ring misses at every corner (0.62 to 1.38) and stands in signoff/pending with the attempts in doc/failures/boost_fast_droop.md. boost_phase_margin reads 180 deg at every load, corner and domain capacitance, because the paths are off at rest and the boost loop's gain peaks at -32 to -54 dB with no 0 dB crossing, so it says nothing about an event.
   * - E7
     - A slope-sensing stage recovers at its bias current after any VOUT movement.
     - minor
     - The pair rests at 0.25 uA, with cross-coupled keepers that open the dead zone as one side dies.
     - The boost bench prints each path's recovery after a 100 mV movement in 1 us. Back under 0.1 uA within 0.35 to 0.96 us (droop) and 0.56 to 0.94 us (release) over the corners.
   * - E8
     - TopMetal2 straps wider than 30 um need slits, and the VIN and VOUT trunks need 5 um over parallel
       runs above 50 um.
     - minor
     - Comes with the drawn macro.
     - Open until the macro is drawn.
   * - F1
     - The load-release overshoot met its row by 0.34 mV.
     - serious
     - The boost's release path (E1), with the row tightened to 100 mV.
     - Row loadstep_overshoot. Met with 4.9 mV to spare at slow_hot (95.1 mV, CI run of commit 07fb0ee).
   * - F2
     - A plain stability bench without the node shunt failed its operating point with NaN at the
       lock-out's mirror sources.
     - minor
     - The lock-out's mirror devices sit in n-wells tied to their sources, which removes the NaN. With
       the boost in the macro one unaided run still failed, so the benches keep the shunt and the
       datasheet names it for an integrator (doc/failures/operating_point_without_shunt.md).
     - dcreg, stb and psr with the shunt at every corner; the unaided sweep is recorded in the note.
   * - F3
     - dcreg converged only through ngspice's transient fallback.
     - minor
     - The same mend as F2.
     - Partly. With the boost in and before the two-path feed-forward, all 88 dcreg runs converged by
       gmin stepping. In the CI run of commit 07fb0ee one mismatch sample (slow_cold, sample 15) again
       needed the transient fallback, with VOUT inside the rows, as one run did before the mend.
   * - F4
     - The model's wake-up was unjudged and ran up to 0.7 us late.
     - minor
     - Row model_wakeup, and the enable delay fitted as the bias start-up's mean delay
       (doc/failures/model_wake_late.md).
     - Row model_wakeup at every corner. Met at every corner, the model within 5.6 to 6.8% of the transistors (model bench at commit 7300e8d).
   * - F5
     - Fast edges and line steps were outside every row.
     - serious for the domain
     - The faststep and linestep benches and their rows.
     - faststep: overshoot 130.5 to 176.1 mV and PG held, met; undershoot 222.6 to 268.9 mV against 200 mV and the ring ratio miss, both in signoff/pending with nine recorded attempts (doc/failures/boost_fast_droop.md). linestep: met, see E2.
   * - F6
     - PG stays high on a 2 us VIN fall, and a first wake after power-on is slower than the wakeup bench's.
     - minor
     - The datasheet and README state both limits.
     - Runs outside the project's benches, extracted core.
