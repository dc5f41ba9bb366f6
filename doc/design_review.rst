Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only
the requirements and the plan and who worked concrete cases through it. A
second set of cases came from a later reading of the plan. Each failing case
below is kept with its fix and the bench or run that now covers it. Bench names
are those of ``signoff/photon.toml``, and a row name is a row of the
specification table that ``signoff run`` prints.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 28 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the photodiode's cathode on the input, light raised the output, Mf's
       source was the input held at the trip point and its resistance rose with
       swing. At 200 uA at ss_cold the input fell by about 0.3 V and each 1-to-0
       edge lost 160 to 210 ps.
     - serious
     - Anode on pd, cathode on vdda. tia_out falls with light and Mf's source is
       the output, so the stage compresses. The DAC pushes its current into rep_in.
     - link200 at every corner (row overload_errors), printing pd_min_v,
       tia_out_min_v and recovery_ps.
   * - R2
     - A gate string hung from vdda and vss moved Mf's dark conductance 4 to 38
       times between ss_cold and ff_hot, so either Zt fell below 2 kohm at
       ff_hot or Mf stayed off at 200 uA at ss_cold.
     - serious
     - The string hangs from a foot that tracks the dark level plus Mf's own
       gate-source voltage, so the code sets Mf's overdrive.
     - ac at every corner (rows transimpedance and bandwidth), link200 at
       ss_cold, and the block bench core_op, which prints mf_share_pct on the
       schematic (``benches/blocks/blocks.toml``).
   * - R3
     - The noise bench at code 63 with no light left the first pair 93 to 124 mV
       off balance, and the slicer's referred noise rose 2 to 10 times.
     - serious
     - noise first finds the photocurrent that balances the first pair at code
       42 with half set, and gives no noise figure when the pair's input
       difference exceeds 1 mV.
     - noise at every corner (row noise), printing pair_offset_mv.
   * - R4
     - The search left every threshold 0 to 1 uA low, and the budget left out
       the transimpedance ratio, Mf mismatch and the ramp's delay. Worked samples
       reached 1.54 uA.
     - serious
     - A half-unit source is switched on with the ten-step add, and the
       threshold is the midpoint of an up and a down ramp.
     - threshold with 20 mismatch samples at every corner (row
       threshold_error), printing hysteresis_ua.
   * - R5
     - Across the MSB carry up to 62 units toggle, and units sized for ten
       steps gave 0.37 uA at 3 sigma against 0.15 uA.
     - serious
     - Unit sigma of 0.63% or less. The larger gate load on nb and pb is counted
       in start-up.
     - threshold with samples (row threshold_error), startup (row startup).
   * - R6
     - A reset during traffic re-ran the search on data. One case ended at code
       61 with no flag, and neither done nor the error was a pin.
     - moderate
     - cal_done and cal_err are pins, and a 16-cycle check after the add flags
       any high sample.
     - sar (rows logic_bench and logic_reset): light during calibration, reset
       during traffic, stopped clock. See the open case L1 below.
   * - R7
     - A 1 mA inverter needed a 72 to 190 um PMOS whose overlap across Rf cut
       the bandwidth to 0.31 to 0.65 GHz.
     - serious
     - The inverter is sized from the transimpedance-bandwidth product with the
       overlap counted. Its current is an outcome.
     - ac at every corner (rows transimpedance and bandwidth).
   * - R8
     - At ss_cold a 0.1 V current-source tail forced a first pair of 130 to 270
       um, loading tia_out with 150 to 300 fF.
     - serious
     - First pair in weak inversion at 25 uA a side or less over an rppd tail of
       about 50 mV, at most 40 fF on tia_out, gain taken in the second pair.
     - link20 and ac at ss_cold, the first-cut report in :doc:`failures`,
       and core_op (trip_v, pair_vgs_v, pair_tail_v) at any corner.
   * - R9
     - At ss_cold the inverter current falls to a third, and a loop with 63 to
       70 degrees at typical ended at 47 to 56 degrees.
     - serious
     - The stability rule is applied at ss_cold. A small capacitor across Rf is
       the first remedy.
     - loop at every corner (rows phase_margin and replica_phase_margin), on
       the extracted core, and loop at every crossing (:doc:`crossings`).
   * - R10
     - rep_in carried about 55 fF where pd carried 130 fF, which moved the
       replica's phase margin by up to 13 degrees.
     - moderate
     - A MIM dummy from rep_in to vdda, 75 fF at first and 49 fF once the
       DAC was drawn with its cascodes (D4).
     - loop (row replica_phase_margin), input_load (row replica_load_match).
   * - R11
     - A ramp slow enough for a 0.02 uA delay error took 11 minutes a run, 690
       CPU minutes for 60 runs.
     - moderate
     - The midpoint of two 200 ns ramps cancels the delay, and the clock stops
       after cal_done.
     - threshold run time, measured in CI and given in the README.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 28 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The rows that bind on the extracted core (link errors at 20 uA,
       transimpedance, bandwidth, noise, phase margin) are measured on the
       schematic. Wiring could take a 950 MHz schematic to 850 MHz while the row
       still passes.
     - serious
     - rx_core is drawn (``layout/rx_core.py``) and signed off on its own by
       ``signoff/rx_core.toml`` (DRC, LVS, capacitance extraction and the
       row core_transimpedance). ``signoff/photon.toml`` gives rx_core its
       layout and simulates the extracted core, with its parallel fingers
       merged by ``layout/merge_fingers.py``, in every receiver bench.
     - rx_core.toml (drc, lvs, core_transimpedance and the layout fault);
       link20, ac, noise and loop at every corner on the extracted core.
   * - S2
     - Calibration could start before the bias settles, because the start-up
       row allows 1000 ns and nothing set a minimum reset time. A pb node 9 mV
       short would leave the threshold up to 2.2 uA high.
     - serious
     - rst_n must stay low for at least 1 us after both supplies are valid.
       pb and nb settle within 1 mV 142 to 213 ns after 95% of the supply
       (startup on the extracted core, every corner, with the DAC's 7 um
       units; 384 to 441 ns with the first cut's 10 um units), so 1 us
       leaves them well inside 1 mV. The
       threshold bench ramps both supplies, holds reset for exactly that time
       and then calibrates, so every threshold sample includes the start-up.
       startup prints pb_settle_1mv_ns and nb_settle_1mv_ns.
     - threshold (row threshold_error), startup.
   * - S3
     - Integrating the noise at the first pair's output and dividing by one
       midband gain lets the pair's own roll-off filter the noise it measures.
       A 700 MHz pair turns 0.70 uA into 0.57 uA.
     - moderate
     - The output noise density is divided by the pair's gain at each frequency
       (from an AC run at the same points), then integrated to 1 GHz and divided
       by the midband transimpedance.
     - noise (row noise).

Cases found while building
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 28 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Light during calibration raises the search result by up to 20 codes. If
       it rises by more than 9.5 codes, the added threshold sits above the
       20 uA peak, so the 16-cycle check never sees a high sample and
       cal_done rises with a threshold above the signal. The first sar sweep
       let 11 of its 18 light cases through.
     - serious
     - A second check below the null (R12 below).
     - sar's light sweep and reset during traffic (row logic_bench), which
       print every case that escapes both checks as a listed miss with the
       lift it caused (undetected_light); none escapes now.
   * - L2
     - The link figures and threshold error were given without their
       conditions: light off for a zero, and calibration at the running
       temperature and supply.
     - minor
     - Both conditions stated.
     - The README's section Calibration, and the datasheet's photocurrent
       and threshold-error rows.

Review of the calibration change
--------------------------------

After the search, rx_cal loads the null minus two codes with half low, waits
four cycles and samples the slicer for 16 cycles, every sample of which must
be high. A low sample means that data light lifted the null, and cal_err is
set. The add of ten codes with half and its all-low check follow as before,
and the sequence takes 64 cycles, 66 with the two-edge reset synchroniser that
was added while the logic went through the flow. The change was reviewed on the requirements
and the plan before it was built.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 28 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12a
     - The sequence grows from 44 to 64 cycles, so data that starts at 540 ns
       arrives during the second check. The error rows still pass because the
       code is already loaded, and calibration is lost with no sign.
     - serious
     - The link data starts at 760 ns, the threshold bench's clock stops at
       2.702 us and its ramp starts at 2.75 us, and the sar bench waits 80
       cycles. A project row in every link bench requires cal_done high and
       cal_err low when the data starts.
     - rows link20_calibrated, link200_calibrated and link1g6_calibrated at
       every corner; threshold (cal_code, cal_done, cal_err); sar.
   * - R12b
     - The null minus two wraps at a null of 1 (1 - 2 = 63 in six bits), so
       the check below the null sees a low output and raises a false cal_err
       in a clean case at an offset near 30 uA.
     - moderate
     - The code below the null saturates at 0.
     - sar cases at nulls of 1 and 2 (offsets 30.4 and 29.4 uA), and the
       planted logic fault, which removes the saturation and must be caught
       by the row logic_bench.
   * - R12c
     - Light that stops between the search and the first check can lift the
       null by up to 2 codes and pass both checks, leaving the threshold up to
       2.5 uA high.
     - moderate
     - Accepted, and stated in the README as the residual of L1.
     - sar's sweep of 17 offsets with light that stops right after the search,
       which fails a threshold more than 2.5 uA above 10 uA and prints the
       worst residual (light_stop_residual_ua).

Review of the landed receiver
-----------------------------

The landed receiver was read again as a whole: netlists, benches, run folders
and waveforms. None of these cases broke a row, but each made a figure or a
claim stronger than the simulation behind it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 28 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The calibration read the slicer through an ideal bridge at a fixed
       0.6 V with 10 ps of delay, while the capture flop in rx_analog drove
       nothing. At the end of the search the slicer input is within one code
       and its output can sit near mid-rail, which no real flop resolves, and
       0.6 V is not half of vddd at 1.14 or 1.26 V.
     - moderate
     - rx_cal reads the capture flop's Q (a port of rx_analog) through a
       bridge at half of the corner's vddd with 100 ps of delay. The flop is
       the first synchroniser stage and one register in rx_cal the second, so
       the sequence keeps its 66 cycles.
     - sar (rows logic_bench and logic_reset), threshold at every corner with
       samples, and the calibrated rows of every link bench.
   * - D2
     - The offset before calibration was computed from the code, assuming an
       ideal DAC, and a saturated search still printed a plausible number.
     - moderate
     - The threshold bench sweeps the photocurrent from -12 to 12 uA and back
       during reset, with the code at 32 and half low, and takes the offset
       where tia_out crosses rep_out. It gives no error and no offset where
       the search saturated or the calibration did not end clean.
     - threshold (rows offset_before_calibration and
       offset_before_calibration_slow_fast, and the threshold error rows).
   * - D3
     - The model's poles were fitted to the extracted closed-loop response
       that also gave its reference bandwidth, so the 15% row could fail only
       for a unit slip. The PRBS15 eye was taken on the slicer input, so the
       threshold and the slicer model entered no figure.
     - serious
     - The model's TIA is the shunt-feedback stage's equations with its
       parameters from a block run of the TIA schematic at the corner, the
       photodiode, the slicer's input and the extracted wiring. Its bandwidth
       is compared with the extracted receiver's. The limiting amplifier is a
       gain, its poles and a tanh limit from the receiver's own sweep. The eye
       is measured about a threshold moved 1.5 uA either way, and the errors
       are counted at the model's output.
     - model (rows model_bandwidth and eye_prbs15) and the planted model
       fault, which drops the Miller multiplication of the feedback
       capacitance and must be caught by model_bandwidth.
   * - D4
     - rep_in carries the 75 fF dummy, 22.3 fF of wiring and the DAC's output
       capacitance against pd's photodiode and 16.4 fF of wiring, about a
       third more, so the replica's bandwidth, noise and supply response differ
       from the TIA's.
     - moderate
     - The DAC's output is cascoded (R14), and the dummy is sized so that
       rep_in's total equals pd's within 5% at tt with every block extracted.
     - input_load at every corner with all four blocks extracted (row
       replica_load_match within 5% at tt, -0.07% in the CI run of commit
       e69cf7f; pd_input_load, replica_input_load and input_load_mismatch
       reported; dac_output_load at most 15 fF, missed at 20.5 to 22.9 fF
       and pending), and loop at every corner (both phase margins).
   * - D5
     - The converter's tail sat 43 mV below saturation at ss_cold and its low
       level 63 mV above the first output inverter's threshold at ff_hot.
     - moderate
     - The converter drives its output through a PMOS mirror and an NMOS
       mirror, so conv swings to both rails whatever level its tail takes, and
       its inputs come from the limiting amplifier's last stage.
     - slicer_levels at every corner and crossing (:doc:`crossings`, rows
       converter_tail, converter_low_margin and converter_high_margin), and
       :doc:`failures`.
   * - D6
     - Link runs outside CI failed at ss_cold at 14 uA, at 1 mA and at 2.0 Gb/s
       with an open eye at the slicer input, because the decision chain took
       about 645 ps.
     - serious
     - A limiting amplifier of three resistively loaded pairs between the
       first pair and the converter, and the new converter. The delay from the
       amplifier's output to the slicer's is at most 191 ps at ss_cold.
     - link12, link1m and link2g5 at every corner on the extracted core (rows
       sensitivity_errors, overload_1ma_errors and rate_2g5_errors with their
       calibrated rows), and the block bench decision_delay.

Review of the second phase
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 28 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - A target of 30 dB and 2.5 GHz from the stage outputs to the converter
       at ss_cold cannot be met. The first pair gives about 1.1 with its pole
       near 1.3 GHz there, and a resistively loaded pair that limits at 0.2 V
       a side gives at most about 3.
     - serious
     - At least 20 dB at every corner (26 dB aimed for) and 1.5 GHz at
       ss_cold, first pair included. The design gives 21.0 dB at tt and
       ss_cold but 18.9 dB at ff_hot, and 1.57 GHz at ss_cold on the
       schematic but 1.08 GHz on the extracted core. The gain at ff_hot, the
       bandwidth on the extracted core, the 26 dB and the amplifier's offset
       target are not met, see :doc:`failures`.
     - post_amp at every corner on the extracted core (row amplifier_gain at
       every corner, amplifier_bandwidth at ss_cold, amplifier_offset at 3
       sigma over 20 samples at tt, limit reported), and the three link rows
       above.
   * - R14
     - A cascode on the DAC's output at ss_cold: rep_in at 0.589 V, switch
       drops of 0.11 to 0.20 V and only 75 mV of unit margin leave the units
       25 mV or more in triode once the cascode takes its 0.1 V.
     - serious
     - One output cascode a bit, every one at the same current density, so
       the unit drains sit at one voltage at every code. Switches at 5.3 uA
       per um (drop 24 mV or less at ss_cold), units of 1.4 by 1.75 um (W/L
       0.8, a saturation voltage near 0.2 V), the cascode and switch copied
       into the bias block's pb and nb branches, and the cascode gate made by
       a replica cascode hung from a resistor string 0.3 V below vdda.
     - dac_dc at every corner (unit, cascode and copy margins at codes 0 and
       63 with half, switch drop, unit gain error against the reference),
       dac_startup, dac_noise and dac_step before and after, and the cal_dac
       configuration's row on the drawn DAC (unit gain error within 1%).
   * - R15
     - The deassert level was first stated as 13.5 uA with a row of 12.5 to
       14.5 uA, but the data threshold is centred on 10.0 uA, so the null plus
       13 codes with half is centred on 13.0 uA, and a sample with the worst
       calibrated error (0.84 uA) fell to 12.16 uA, below the row.
     - moderate
     - Every level is stated from the 10.0 uA centre, and the row is centred
       on the nominal deassert level: 11.0 to 13.0 uA about 12.0 uA.
     - threshold_los at every corner (row los_deassert_level, 12.03, 11.69
       and 12.05 uA at tt, ss_cold and ff_hot, with the assert level and the
       hysteresis in dB reported), and the sar bench's loss-of-signal cases,
       which hold the raised threshold to 11.5 to 12.5 uA above the dark
       level.
   * - R16
     - With three hysteresis steps and los_en high, a 12 uA signal never
       crosses the raised threshold (12.5 to 13.5 uA), so los never falls and
       the receiver's sensitivity in this mode lies above its own deassert
       level.
     - serious
     - Two steps: the deassert level is centred on 12.0 uA and stays below
       13 uA with the worst calibrated error, a hysteresis of 1.6 dB
       electrical. A null above 51, which cannot take the two steps, sets
       cal_err in this mode.
     - los at every corner with 13 uA light (rows los_calibrated,
       los_deassert_time, los_assert_time and los_errors), threshold_los (row
       los_deassert_level), and the sar bench's cases at the top of the range
       (nulls of 51 and 52 with the mode on, 52 with it off). ``make
       los-samples`` outside CI, 20 mismatch samples at each corner, found
       one of 60 deassert levels above 13 uA (13.30 uA at ss_cold), open in
       :doc:`failures`, section "Loss of signal".

Review of the receiver with every block drawn
---------------------------------------------

The landed receiver with its limiting amplifier and four drawn blocks was read
as a whole: netlists, benches, failure notes and the crossing tables. Runs kept
out of the project added the drift of the 60 threshold samples with their codes
held at 0, 27 and 85 C.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 28 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - link.spice read only the lowest pd, but with the anode on pd the
       photodiode's reverse bias is smallest while pd is highest. Runs kept
       out of the project measured -0.44 V at 1 mA at ss_cold, -0.04 V at tt
       and 0.18 V at ff_hot in fixed mode, with pd above vdda.
     - serious
     - Every link bench prints vdda minus the highest pd (pd_bias_min_v), and
       a row holds it at 0 V or more. The TIA's overload path is still to be
       mended, so that row is on the pending list.
     - pd_bias_min_v printed by link20, link200, link1g6, link12, link1m,
       link2g5 and los at every corner. The row and the mended overload path
       are open (pending row photodiode_bias_link1m).
   * - E2
     - Every bench has ideal supplies and an ideal ground, and pd and rep_in
       return their loads to different plates.
     - serious
     - A supply-network link bench and an ac response from each supply.
     - Not built yet, planned in the architecture's third phase, subsection
       "The receiver in its package and over temperature".
   * - E3
     - With the code held, the threshold samples move by up to 1.48 uA
       between 0 and 85 C, and the worst lands 1.51 uA from 10 uA.
     - serious
     - A drift row over 0, 27 and 85 C, a quarter-unit last step, and servo
       mode.
     - Not built yet, planned in the architecture's third phase, subsection
       "The receiver in its package and over temperature".
   * - E4
     - ibias is ideal and present from time zero.
     - serious
     - Start-up with ibias 1 us late, and the threshold and DAC margins at 9
       and 11 uA.
     - Not built yet, planned in the architecture's third phase, subsection
       "The receiver in its package and over temperature".
   * - E5
     - The documents called the receiver error-free from 12 uA from a bench
       with no noise, while the estimate at a bit error ratio of 1e-12 is
       12.4 to 12.7 uA before intersymbol interference.
     - serious
     - link12 is called a noise-free margin check, and the estimate is given
       as the sensitivity.
     - The README's results and the datasheet's sensitivity section, fixed
       mode. Servo mode's estimate is open with the mode (pending key
       servo_mode).
   * - E6
     - At ss_1v14_85c two tails keep 4.9 and 8.1 mV above saturation, while
       the failure notes quoted 15.0 and 13.5 mV.
     - minor
     - Wider tail units, notes from the generated table, a 30 mV row.
     - Not built yet, planned in the architecture's third phase, subsection
       "The receiver in its package and over temperature".
   * - E7
     - The amplifier's gain is lowest at ss_1v14_0c_bcs (16.5 dB), not at
       ff_hot.
     - minor
     - Constant-gm tails, and the pending figure restated.
     - Not built yet, planned in the architecture's third phase, subsection
       "The receiver in its package and over temperature".
   * - E8
     - rx_cal decides each bit about 20 ns after the code changes, but
       dac_step read its settling at 40 ns into an ideal 0.6 V source.
     - minor
     - Read dac_step at 20 ns with the replica stage, its dummy and the wire
       estimate as the load.
     - dac_step at every corner: within 0.015, 0.012 and 0.012 uA of the
       final value 20 ns after each edge at tt, ss_cold and ff_hot.

Review of the third phase
-------------------------

The plan for servo mode, the package and temperature cases and the drawn
blocks was reviewed by one reviewer with the requirements, the plan and the
landed design, who worked the cases by hand.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 28 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The servo's loop gain spreads about 12 times between 20 uA p-p with a
       10 uA zero level and 200 uA p-p with a 28.6 uA zero level, so one
       crossover window cannot hold at both.
     - serious
     - Phase margin and droop set at the highest loop gain, acquisition at
       the lowest, from a loop-gain bench built of block figures.
     - The block benches servo_sink and dc_servo give the sink's gm and the
       integrator's figures. The loop-gain bench is not built yet (pending
       key servo_mode).
   * - T2
     - A held level of a few nA cannot acquire in 2 us, and in the dark the
       integrator drifts to vss.
     - serious
     - A low-impedance held level with a clamp at all times, and a
       fast-acquire gear.
     - The dc_servo block bench (clamp, hold and gear length). The servo link
       rows are not built yet (pending key servo_mode).
   * - T3
     - With both modes on, los held the servo off at a raised threshold, so a
       signal with a zero level above about 5 uA never deasserts los.
     - serious
     - servo_run stays high while los is high, and los uses time hysteresis
       only in this mode.
     - The sar bench's cases with both modes on, and the planted fault
       rx_cal_servo_one_window. The make target with both modes is not built
       yet (pending key servo_mode).
   * - T4
     - The servo rows as first planned would take the sign-off to about 225
       CPU minutes.
     - serious
     - Two servo rows in CI with the clock stopped after calibration, the
       rest as a recorded make target.
     - The CPU minutes printed by ``make test``. The servo rows are not built
       yet (pending key servo_mode).
   * - T5
     - A beta-multiplier current rises about 28% from 27 to 85 C, and the
       narrow tail units would lose 25 mV of headroom.
     - serious
     - Wider tail units, and the new reference on its own net.
     - Not built yet, planned in the architecture's third phase, subsection
       "The receiver in its package and over temperature".
   * - T6
     - The floor F and the sensitivity estimate left out the 1.51 uA drift.
     - minor
     - F = 3 with the drift, a quarter-unit last step, an estimate of 6.1 uA.
     - Not built yet (pending key servo_mode for F, and the drift bench of the
       architecture's third phase).
   * - T7
     - A separate servo block would put 10 fF wire estimates on limp, limm
       and pd.
     - minor
     - Taps, sink and twin inside rx_core, with only slow nets leaving it.
     - Not built yet (pending key servo_mode). servo_sink's block bench
       gives the load that the taps and sink add.
   * - T8
     - A trim search that must give exactly the transient's codes fails by
       chance near a code edge.
     - minor
     - Agreement within one code, with the count of differing samples.
     - Not built yet, planned in the architecture's third phase, subsection
       "The receiver in its package and over temperature".

Transistor-level calibration under light
----------------------------------------

``make cal-light`` runs one calibration on the transistors (extracted core, tt)
with PRBS7 light at 20 uA p-p from time zero through the whole sequence
(``benches/cal_light/cal_light.sp``, run by ``signoff sim`` on
``benches/crossings/crossings.toml``). The light lifted the null to 48 codes,
against 31 in the dark at tt (link20, in the run of that time), and the logic ended at code 58 with half
set, cal_err high and cal_done low at 750 ns. The threshold after the add sat
near 27 uA, above the 20 uA peak, so the check above the dark level could not
see the light, and the check below the null flagged it.
