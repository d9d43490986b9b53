Design review
=============

The architecture was reviewed once before design work, by reviewers who had only the
specification and the plan. They worked concrete cases by hand and reported the faults
below. Each was fixed in the plan before the first circuit, and no limit was eased.
The last column names the bench, test or run that covers the finding. Where that part
is not built yet, the row says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The coil branch gives the QAF a DC path to the 50 ohm source at 0 V, so the gm
       gates sit near 0.33 V, under threshold, and the shifter has no gain.
     - serious
     - 10 pF or larger cap_mim_m3_1 DC blocks at both inputs; vcm decoupled and
       carrying no DC.
     - Function bench (source at 0 V DC), which prints the gm gate level
       (``gm_gate_v``); rows function_tt and function.
   * - R2
     - A bare diode rectifier at 60 to 100 mV a side gives about 1 mV per 0.1 dB at
       ss_hot, so a 2 mV comparator offset leaves 0.3 to 0.5 dB and 2 to 4 deg.
     - serious
     - Detector specified by slope (30 mV/dB or more at ss_hot) with an RF gain stage;
       comparator offset under 1 mV; droop counted in the band.
     - Block benches det_slope (every corner, see R13) and cmp_offset (seeded samples
       at tt and ss_cold); the function bench's swapped decisions (row
       function_decisions); rows cal_gain and cal_phase of the model bench at four
       corners with four samples each, and the 100-sample record
       (``doc/calibration_record.rst``).
   * - R3
     - Trims of series segments shorted by switches: the LSB switch's capacitance
       exceeds Cc at 2.45 GHz and its Ron doubles at ss_cold, so the span shrinks to
       about 60%.
     - serious
     - Binary parallel legs of res_high_po, each with its switch at the AC-quiet end,
       Ron under 0.2 of the leg at ss_cold, switch capacitance booked in the QAF.
     - Block bench qaf_trim on the whole shifter: I/Q gain and angle against code,
       steps, monotonicity and each switch against its leg, at the locked corners and
       the crossings (see R12).
   * - R4
     - The I-only and Q-only codes leak 0.5 of the other path, so a perfect QAF reads
       88.15 deg, a false 1.85 deg against the 2 deg row.
     - serious
     - The imbalance is solved from both transfers with the known leak weights
       (31 and 0.5).
     - ``tests/test_measure.py`` (31+0.5j and 0.5+31j read 0 deg); the model bench
       solves cal_phase and cal_gain this way from the model's I-only and Q-only
       transfers; the phase bench prints ``iq_gain_db`` and ``iq_phase_deg``.
   * - R5
     - Units sized by the rule with Avt alone come out at the minimum device, where
       the kit's geometry factor gives 28% per unit, and the back-off row reaches
       3 to 6 deg.
     - serious
     - Units sized for 0.06 LSB in the kit's own draws; the back-off table uses b0 = 0
       codes only.
     - Block bench unit_sigma (seeded samples at tt); row rms_phase_mismatch;
       ``tests/test_codes.py`` (back-off table on b0 = 0); rows dnl and dnl_mismatch
       of ``signoff/steer.toml`` on the extracted array; row backoff_rms_phase of the
       model bench with four samples at each corner, each unit weight from the
       sample's own extracted array.
   * - R6
     - +G and -G used different units, so the I+Q against I-Q step trims array
       mismatch into the QAF, 0.85 deg at one sigma.
     - moderate
     - Sign applied by swapping s and sb on every unit.
     - ``tests/test_codes.py`` (the same units for both signs); the logic bench's sign
       case checks every table code and its negative on the outputs of vmps_ctrl.
   * - R7
     - The RC trim needs +29% at ff_cold and -22% at high passives and 125 C; a
       second pass from code 15 wraps to codes 0 and 1.
     - moderate
     - RC spans -26% to +33%; the second-pass window is clamped to 0..15; a trim
       ending at a limit raises cal_error.
     - Block bench qaf_trim at ff_cold and ss_cold; the logic bench's limits case
       (nulls beyond codes 0 and 15 give cal_error and no wrap); cal rows at ff_cold.
       A trim that ends at code 0 or 15 is now decided once more there, so a null
       inside the last step gives cal_done (see C-rows below).
   * - R8
     - The steering device's margin goes negative at fast and hot with 1.7 V and
       high passives, and the calibration tone takes it to triode.
     - moderate
     - vsteer from a replica in vmps_bias keeps 0.1 V of margin.
     - Block bench vga at the five crossings (row steer_margin of
       ``benches/crossings/crossings.toml``); the function bench prints the smallest
       steering margin with the tone on.
   * - R9
     - With no tone every compare returns offset and noise, the trims wander and
       cal_done is still asserted.
     - moderate
     - A tone check starts the sequence; on failure cal_error is asserted and the
       trims stay at centre.
     - The logic bench's no-tone case: cal_error, trims at 8 and 8, within 20 clocks.
   * - R10
     - The gain line assumed a gm/Id it never stated, and 400 fF on the output costs
       1.2 to 1.7 dB at ss_hot.
     - moderate
     - gm/Id 13 or more; output node under 280 fF; buffer at +3 dB.
     - Row gain at ss_hot; the phase bench prints the gain of each block.
   * - R11
     - The CI estimate left out the planted faults and the drawn array's checks.
     - moderate
     - Faults aim at single-corner rows or their own short commands.
     - The CI run time, recorded in the README.

Review of the first circuit
---------------------------

The first circuit on transistors was reviewed once more by a reviewer who read every
leaf netlist, the top level and the benches, and ran short block benches at single
corners. A second review of the plan, by reading only, gave two more cases (S1 and S2).
R13 carries S1 and R16 carries S2.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The QAF trims were sized on a bench with an ideal x node, 2.4 deg away from the
       whole shifter's null, and at ss_cold the largest RC switch read 974 ohm against
       a 197 ohm leg. rms_phase read 3.80 deg at ss_cold.
     - serious
     - The QAF sits at 0 V DC behind MIM coupling to the gm gates, so every trim switch
       has the full supply as drive. The trims were resized on the whole shifter, with
       a 0.3 pF shunt on the I side and a 4.7 nH coil so that both paths track the
       on-chip R and C.
     - Block bench qaf_trim (a command bench on the whole shifter): span, largest step,
       monotonicity, null margin and switch ratio at the locked corners, and in
       ``benches/crossings/crossings.toml`` at the crossings. Rows rms_phase, rms_gain
       and band_rms_phase at every corner.
   * - R13, S1
     - The detector gave 7 to 11 mV/dB, settled late and compressed at the phase step's
       drive, and the function bench's decision pairs applied 1.9 dB and 17.5 deg, so a
       detector of a few mV/dB still passed.
     - serious
     - A three-stage detector with a clamped rectifier that doubles the swing, and a
       phase step at weight 23. The decision pairs apply 0.3 dB and 1.5 deg or less
       around the found trims, sized and signed from .ac transfers of the same netlist
       and seed.
     - Block bench det_slope at the drive of both code pairs at every corner and at
       the crossings (30 mV/dB); cmp_offset with seeded samples at tt and ss_cold; row
       function_decisions at every corner; the model bench takes the detector's held
       level over the drives of both pairs and the comparator's trip point of each
       sample.
   * - R14
     - The b0 commutator turned its path by 2.15 deg (I) and 0.52 deg (Q) at tt, unseen
       by the calibration.
     - serious
     - The cause was at the gm gates, not the x nodes: each gm drain follows its x node
       through a triode switch, so the gate saw a Miller load that moved with b0. A
       13.4 fF MIM capacitor from each gm gate to the opposite drain cancels it.
     - Block bench vga_b0 on the whole shifter at every corner and at the crossings
       (0.5 deg and 0.1 dB); row rms_phase; the model takes each path's b0 ratio from
       the whole shifter at its corner and sample, and row model_agreement compares
       it with the transistors.
   * - R15
     - The function bench ran with mid-code trims, so it found 23 to 25 states at the
       corners.
     - serious
     - The function bench is a command bench that runs the trim search of its corner
       on its own netlist and seed before the transient.
     - Row function at every corner, now with the trims of the model's calibration.
   * - R16, S2
     - Capacitance-only extraction cannot see the feeds' resistance. An end-fed 0.5 um
       met2 feed of 230 um would give the outermost MSB cell 0.3 LSB more than four
       centre units.
     - serious
     - The feeds enter at the array's centre as stacked met2 to met4 tracks, strapped
       between units, and the layout script prints each feed's resistance (4.3 to
       5.5 ohm).
     - ``layout/vmps_steer.py`` prints the resistances; ``make r16`` puts them into the
       schematic's feeds and records dnl and rms_phase with and without them
       (``doc/feed_resistance.rst``); rows dnl and rms_phase on the extracted array.
   * - R17
     - ``.ci/run`` installed pytest into the system Python, which stops with an error
       where python3 is the distribution's.
     - moderate
     - ``.ci/run`` makes a virtual environment in the clone and puts it first on PATH.
     - ``.ci/run`` on a clean clone with the distribution's python3 first on PATH and
       an empty HOME.

Review of the calibration logic
-------------------------------

The calibration logic changed the plan's sequence, so it was reviewed once more by a
reviewer who had only the specification, the plan, the logic's description and its RTL.
The reviewer worked the sequences in a testbench of their own in Icarus, with a QAF
linear in the trims and a detector falling 30 mV per dB. The table keeps the faults
found in the first version of ``vmps_cal`` and what became of them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - RC turns the angle by up to 0.33 deg a step, and no phase decision followed the
       gain trim's second pass. With RS1 at 0.5 deg a step, the gain pass took RC from 8
       to 0 and left -2.04 deg with cal_done.
     - serious
     - A third pass of each trim within one code after both second passes. The third
       gain pass takes up the I/Q gain that RS1's third pass moves (up to 0.25 dB a
       code at ss_hot).
     - Rows cal_phase at four corners with four samples each; the 100-sample record.
   * - C2
     - A weak tone made every decision a tie, and a tie ends a pass, so the trims stayed
       at 8 with 7 deg of error and cal_done.
     - serious
     - The tone check asks the I path to resolve one unit in 31 (0.58 dB) in both
       orders, else cal_error.
     - The logic bench's no-tone case; rows cal_phase and cal_gain.
   * - C3
     - With no tone, one decision of offset and noise passed the tone check in 6.5% of
       parts (comparator offset 1 mV, noise 0.3 mV), and the trims then wandered.
     - moderate
     - None. A second tone decision would bring the estimate to about 1.2%, but with the
       third passes of C1 it would pass the 200-clock limit, and the rows need the
       third gain pass more. The residual risk is written in the datasheet.
     - Not covered by a bench: the logic bench's no-tone case runs one seed.
   * - C4
     - cal_error does not follow the rows: a null 0.3 step below code 0 raises it with
       0.42 deg left, and at ss_hot and ff_cold the nulls lie within RS1's first step,
       so a mismatch sample can raise cal_error at those corners.
     - moderate
     - None in the logic at first. R18 below later gave the logic limit decisions on the
       row's own margins on ideal paths, so cal_error now follows the residual there (R28).
     - The logic bench's beyond and gain_limit cases; the 100-sample record counts
       cal_error at each corner.
   * - C5
     - A hold opened on the edge where the other closed, with the reset and the codes,
       and cmp_clk rose on the edge where the second hold closed.
     - moderate
     - The holds close on the falling edge of their second clock, so every closing hold
       stands half a clock from any other edge.
     - The logic bench's decision monitor (no two holds together, codes steady within a
       hold); the model's settling after the half-clock reset.
   * - C6
     - cal_start and the release of rst_n were not synchronised, and a cal_start held
       high through reset started a calibration.
     - moderate
     - Two flops for each, with the start flops reset high.
     - The logic bench's reset case (a reset within a calibration, then a new one).
   * - C7
     - The search keeps the last code that asked for more, so the residual is up to one
       step, where the plan booked half a step.
     - minor
     - The budget books one step: RS1 0.5 to 1.4 deg and RC 0.15 to 0.23 dB, under the
       2 deg and 0.4 dB rows.
     - Rows cal_phase and cal_gain.
   * - C8
     - The datasheet's clock count was below the RTL's worst case.
     - minor
     - The datasheet gives the count of the steps and the sweep's worst case.
     - Row cal_clocks.

Review of the finished specification
------------------------------------

Once every row of the specification was met, the design was reviewed again by a reviewer
who read the documents, the cells, the logic and the model's characterisation, ran block
benches at the crossings and the model's calibration on seeded samples, and ran ``.ci/run``
on a clean clone. The findings and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - The trims' reach was used up before mismatch: the mid-code I/Q angle spanned -6.0
       to +8.4 deg over the crossings against RS1's 14.2 deg, RS1 moved the I/Q gain by
       2.4 dB, and 9 of 100 ss_hot samples ended with cal_error though their residuals
       met the rows.
     - serious
     - A 2-bit coarse phase bank picked in a first pass, a phase trim (MIM shunts with
       gain legs beside RS1 on the same lines) that leaves the I/Q gain, RC's legs on the
       coil's input, and limit decisions that raise cal_error from the residual.
     - Block bench reach at the four locked corners and the seven crossings (rows of two
       codes to each end; ``make reach`` on commit 81de86a, 2.33 codes at the nearest);
       the logic bench's limit cases; rows cal_phase, cal_gain and cal_clocks. The
       calibration record on the present model: 48 samples at tt and 40 at ss_cold so far,
       all with cal_done within the rows (``doc/calibration_record.rst``, commit
       dd22311). Before the model's mismatch draw and comparator drive changed, 100 of 100
       ss_hot samples and 64 over the crossings and coil corners ended the same way
       (``doc/crossing_calibration.rst``). The rest of the 100 and 20 samples is to be run
       (``signoff/pending``).
   * - R19
     - The coil model had no pin or self-capacitance and no tolerance; 150 fF a pin turned
       the angle by 8.2 deg at ss_hot.
     - serious
     - vmps_coil has 50 fF of self-capacitance and 130 fF on each pin, absorbed in a
       3.3 nH coil, with L and the pin capacitance as corner parameters; the datasheet
       gives what the integrator must hold.
     - Two coil corners in ``benches/crossings/crossings.toml`` (L at -5% with 110 fF and
       +5% with 150 fF), run by reach and qaf_trim.
   * - R20
     - The PMOS comparator did not decide at (ss, 1.7 V, -40 C, low passives) on the
       extracted array, and its pair kicked the floating holds by 0.128 V.
     - serious
     - An NMOS StrongARM of 64/0.3 um with the detector's levels moved to 1.1 to 1.6 V
       (rectifier base one low-threshold drop above vss).
     - Block bench cmp_decision at every locked corner and crossing, driven through the
       detector's rectifier (rows cmp_decision_margin and cmp_decision_right, 23.9 ns
       of margin at least on commit 65aa124); det_slope. The common kick on the holds is
       still 102 to 176 mV, after three attempts on it (``signoff/pending``).
   * - R21
     - The logic could not tell a missing decision from a tie, and the tone check asked
       for the easiest compare.
     - serious
     - A decision flag from the latch, sampled with cmp_out; a compare without it is
       repeated once, then cal_error; the tone check at the weakest drive.
     - The logic bench's no_decision and one_order cases and the planted fault
       cal_ignores_valid; the function bench counts a decision without its flag as wrong.
   * - R22
     - The model's comparator had no input range or decision time, was characterised
       through 1 kohm, drew its own mismatch, and the benches used their own hold timing.
     - serious
     - The model's comparator takes its trip point, no-decision band and decision time
       over the held levels from the floating-hold deck with the logic's phases; every
       bench takes its hold and reset times from the RTL (``vmps/timing.py``); the top
       level and the model's decks place the detector and comparator first, so one
       sample draws one mismatch.
     - The model bench's parameter file; ``tests/test_timing.py``. The detector and
       comparator decks draw the session's mismatch, which the model bench checks for
       every sample (``tests/test_draws.py``).
   * - R23
     - The b0 neutralisation was a MIM that followed the passive corner: 0.109 dB at
       (ss, 1.7 V, 125 C, high passives).
     - moderate
     - Accumulated gm-kind dummies, gate on the gm drain and diffusions on the opposite
       input.
     - Block bench vga_b0 at the four locked corners and five crossings: 0.33 deg and
       0.061 dB at most.
   * - R24
     - Power-up was never simulated, and the datasheet let cal_start follow rst_n by
       three clocks.
     - moderate
     - A power-up count of 64 clocks in vmps_ctrl, with an early cal_start kept.
     - Block bench powerup at tt and ss_cold (38 and 46 clocks); the logic bench's early
       start check.
   * - R25
     - Nothing recalibrates a part whose temperature moved after calibration.
     - moderate
     - A record of calibration at one temperature and operation at another.
     - ``make drift`` into ``doc/drift_record.rst``.
   * - R26
     - The cal rows passed on calibrations that ended with cal_error.
     - serious
     - The model bench gives no calibration figure for such a sample, and the phase,
       function and drift benches stop on it.
     - ``tests/test_model_bench.py``; rows cal_phase, cal_gain, cal_clocks.
   * - R27
     - The gain of state 0 spread by 0.75 dB between parts, because one small replica
       biased every gm cell.
     - moderate
     - A replica of 54 gm fingers, a 16-finger buffer reference and an 80 uA reference
       mirror.
     - Rows element_gain_sigma and element_phase_sigma over the phase bench's six samples
       at tt: 0.18 dB and 0.41 deg (CI run of commit dd22311, whose draws differ from
       the earlier 0.18 dB and 0.27 deg of commit c50ede9 since the instance order moved).
   * - R28
     - Documents gave the limit pairs' ideal-path balance points for the circuit, where
       they move with both paths' codes.
     - moderate
     - Documents say ideal paths and which pairs err; circuit pairs stay open
       (``signoff/pending``).
     - None; ``tests/test_codes.py`` checks ideal paths only.
