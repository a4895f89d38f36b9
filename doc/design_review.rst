Design review
=============

The plan was read against the specification before design work began, by readers who had no part
in it, working concrete cases by hand. Nothing was simulated for the review itself. Each finding
below changed the plan. The last column says which test or run covers the finding and whether that
test or run exists in this tree. A pending item is also listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With the DFE tap live during offset calibration, the two slicers hold each other through
       the taps and the trim stops 12 to 25 mV from the true null.
     - fatal
     - First fix: ``cal_en`` split the tap current equally between both sides. That is not data
       mode (R1 below), so calibration now holds the tap one way and then the other through the
       other slicer's trim and sets the midpoint.
     - Offset bench in data mode (CTLE, both summers, both slicers, 20 seeds, every corner), row
       ``slicer_offset``, pending (R1). Logic-bench check that ``cal_en`` stays asserted through
       calibration.
   * - DR2
     - A calibration switch tying the idle pad to Vref pulls the termination current into the
       divider and moves the byte's Vref by 60 to 85 mV.
     - serious
     - A series PMOS opens between pad and CTLE gate, and the shunt to Vref sits on the CTLE side.
     - CTLE bench prints ``vref_shift_mv`` with ``cal_en`` asserted. The offset bench contains
       both switches.
   * - DR3
     - The 15% resistor spread moves the signal mid-level 24 mV from Vref at ss and ff, which
       shuts a 44 mV eye at the threshold.
     - fatal at ss and ff
     - Vertical centring in training, a trim range of +-120 mV, and separate upper and lower
       eye halves in the model.
     - Lane rows at ss and ff (``prbs_corners``, eye rows) on the trims that vertical centring
       finds on the model. Logic-bench case with a 24 mV mid-level shift.
   * - DR4
     - A sampling phase detector cannot start the DLL over the corner spread of the line delay.
     - fatal at ff
     - A phase-frequency detector with the first reference edge masked after ``reset_dll``, and a
       line range of at most 150 ps at ss and at least 185 ps at ff.
     - Clock bench from reset at every corner with 45% and 55% input. The lane bench fails when
       the DLL does not lock.
   * - DR5
     - A detector that averages a clock and its complement cannot see the skew of an extra
       inverter in the ``clkb`` path.
     - serious
     - A splitter with equal stage counts and an SR-latch detector at the slicer pins.
     - DCC bench, row ``duty_error`` at every corner with 45% and 55% input.
   * - DR6
     - A pair-and-mirror detector with 12 mV per device leaves about 20 mV of offset, more than
       the 2% duty budget allows.
     - serious
     - An offset-insensitive detector (SR latch into a balanced charge pump).
     - Fixed-seed mismatch sweep of the clock path, 20 seeds at tt, as a make target. Pending.
   * - DR7
     - Dividers with no reset leave every lane on one of 16 word rotations.
     - serious
     - A word-alignment step writes ``word_slip[lane]``.
     - Logic bench: eight lanes with differing divider and FIFO pointer states, all 16 rotations
       met across its cases.
   * - DR8
     - The model had no clock-path latency, which moves by about half a unit interval between
       corners.
     - fatal for ``prbs_corners``
     - The model samples in absolute time, with the slicer clock edges of every interpolator code
       timed from the same far-end launch as the DQ responses.
     - Rows ``model_agreement`` and ``prbs_corners`` on the code that the logic finds on the
       model. Model test with a clock delayed by one unit interval, which moves the chosen code by
       16.
   * - DR9
     - The timing budget counted interpolator INL and half a step once instead of twice.
     - serious
     - Budget recounted. Worst-case eye width 0.50 UI at every corner, PRBS7 summer eye 0.60 UI
       at ss, INL design target 8 degrees.
     - Row ``timing_margin`` and a model test with a known sampling offset.
   * - DR10
     - Slow devices with resistors 15% low give the smallest swing and were not judged.
     - serious
     - Lane rows at ss with ``res_scale = 0.85``.
     - Rows ``prbs_slow_low_r``, ``eye_height_slow_low_r``, ``eye_width_slow_low_r``.
   * - DR11
     - The CTLE input range did not reach the pad's low level at ss.
     - serious
     - The CTLE stays linear from Vref - 180 mV to Vref + 140 mV at ss, loaded by both summers.
     - CTLE bench prints the gain compression at both ends. Row ``model_agreement`` is pending.
   * - DR12
     - A CTLE offset DAC searched on the pooled votes of both slicers ties between the two nulls
       and stops on one slicer's null, leaving the other the whole difference.
     - serious
     - The DAC is searched on each slicer's own votes and set at the midpoint of the two nulls in
       volts, then each slicer's trim is searched.
     - Offset bench, rows ``slicer_offset`` and ``slicer_offset_seeds`` at every corner. Logic
       bench, residual of every slicer in volts after calibration.
   * - DR13
     - Read centring at the calibrated threshold finds no error-free code when the eye centre
       sits 30 mV from it at a 44 mV eye.
     - serious
     - Coarse vertical centring (the DAC swept at four interpolator codes a quarter UI apart)
       before read centring, fine vertical centring after it.
     - Logic-bench case ``offcentre``: a 44 mV eye 30 mV below the null, with no error-free code
       at the calibrated threshold, trains on every lane.
   * - DR14
     - The DAC's reach was quoted at the CTLE output against offsets quoted at the slicer input,
       and covered the common offset only to 1.3 sigma in one direction.
     - serious
     - Reach at least +-285 mV referred to the slicer input, sign and 5-bit magnitude.
     - CTLE bench rows on the DAC's reach at every corner. The offset bench prints each seed's
       DAC code. Logic-bench ``faults`` case: a lane whose DAC search ends at a range end is
       flagged.
   * - DR15
     - A lock window of a few ps around a loop with a 5 ps dead zone never rises at ff, or
       toggles with jitter and restarts training.
     - serious
     - Window detector with hysteresis, at most three restarts, a loss after training only sets
       status.
     - Not built yet. Pending with the clock-path repairs.
   * - DR16
     - A check of the pulse sum against the measured swing rejects every compressed corner or can
       never fail.
     - serious
     - The model's levels for the lane's own PRBS7 run are held to the transistor levels within 2%
       of the swing.
     - Not built yet. Pending with the model repairs.
   * - DR17
     - An offset current drawn from one CTLE load alone lowers the summers' input common mode by
       half its reach and cuts their gain by a fifth or more.
     - moderate
     - The DAC sources into one side and sinks the same current from the other, so the common
       mode does not move with the code.
     - CTLE bench rows on the summers' input common mode and gain at both DAC ends.
   * - DR18
     - With reset only on control state, the FIFO read register, word delay and PRBS status start
       unknown and the reset test fails.
     - moderate
     - Data registers without reset, data outputs gated by one reset-valid register.
     - Not built yet. Pending with the logic size repairs. Today every register is reset and the
       reset test, row ``logic_reset``, passes.
   * - DR19
     - The CTLE input range was given twice with different figures.
     - low
     - One range, Vref - 180 mV to Vref + 140 mV at ss.
     - CTLE bench rows on boost and gain at both pad levels at every corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2.1
     - Word alignment finds each lane's rotation modulo 16 only, so two lanes can deliver words
       sent 16 UI apart while every step passes.
     - serious
     - Training must use a pattern that identifies whole words, with a per-lane word delay after
       the FIFO that aligns all eight lanes.
     - Logic-bench case with differing divider and FIFO pointer states, whose bytes must come from
       one unit interval.
   * - R2.2
     - The self-synchronising PRBS7 checker passes an all-zero stream, so a stuck lane or a trim
       beyond the signal counts as error-free.
     - serious
     - Seven consecutive zeros count as an error in training and in ``prbs_errors``, because
       PRBS7 never contains them.
     - Logic-bench cases with a stuck-low lane and with thresholds beyond the signal. The planted
       fault that drops the rule is caught by ``logic_failures``.
   * - R2.3
     - A signed duty-cycle error lets a large early ``clkb`` pass the row and raises the model's
       margin.
     - serious
     - The DCC bench reports the largest absolute error over both input duties, and the model
       subtracts the absolute value.
     - DCC bench measurement test with an early and a late ``clkb``. Model test with a negative
       duty-cycle error.
   * - R2.4
     - Read centring can miss the eye centre by a whole interpolator step, while the margin
       counts half a step on each side.
     - serious
     - The model counts a full step on each side, so the worst-case eye width needed rises to
       0.55 UI.
     - Row ``timing_margin``, whose step term is printed on its own.
   * - R2.5
     - No edge was agreed between the demultiplexer's data and the logic, so a clock-tree delay
       in the logic can capture changing bits.
     - serious
     - Data changes just after ``clk_div`` falls and is captured on its rising edge. The flow's
       input delays must come from the transistor lane at slow and fast.
     - Demultiplexer bench prints setup and hold against the rising edge of ``clk_div``. The flow
       constraints are pending with the flow.

Review of the first lane
------------------------

The first lane's netlists, benches and waveforms were read after it landed. Each finding below was
shown by a run or by the netlist, and was fixed at its cause.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The offset row was measured with ``cal_en`` asserted, where both tap devices conduct. Seed 7
       at tt left -11.6 and -14.9 mV in data mode against 8.31 mV reported, and 12 of 40 slicers
       at tt exceeded 10 mV in data mode.
     - fatal for ``slicer_offset``
     - ``cal_en`` no longer splits the tap. Calibration holds the tap one way and then the other by
       setting the other slicer's trim to code 0 and then 63, finds the null in each state and sets
       the midpoint. The logic carries out the same procedure. The residual is measured in data
       mode with the pad at Vref through the termination and the tap held each way.
     - Offset bench, row ``slicer_offset``, met over the seeds that calibrate. Row
       ``slicer_offset_seeds`` is pending, because 4 or 5 of 20 seeds need more trim range than the
       slicer has. Procedure tests in ``tests/test_offset.py``. Logic bench main case: each
       slicer within 10 mV of its null on the model, ``cal_en`` held through calibration.
   * - R2
     - The trim step ran from about 3.8 mV at mid range to 8.5 mV near the ends, and the search kept
       the last code that voted 0, so a slicer could sit most of a step from its null.
     - serious
     - The search ends on the nearer of the last two codes by vote fraction, in the offset bench
       and in the logic. The bench prints each seed's code and local step. Three trim DAC designs
       with a uniform step were tried and withdrawn (design notes), so the step is still uneven.
     - Nearest-code tests in ``tests/test_offset.py``. The uneven step stays open with
       ``slicer_offset``.
   * - R3
     - ``prbs.align`` tried every offset that kept half the stream, so on repeated PRBS7 an offset of
       127 dropped late errors. 56 errors forced into a run were reported as 0 errors in 182 bits.
     - fatal for the PRBS rows
     - One PRBS period is searched, every received bit inside the sent stream is counted, and a run
       that compares fewer than 254 bits fails.
     - ``tests/test_measure.py``: late errors, stuck, inverted and slipped streams, a short compare.
       Rows ``prbs_bits``, ``prbs_bits_slow_low_r``, ``wire_load_prbs_bits``.
   * - R4
     - The eye rows took the largest opening near the edge at any level, so an eye 60 mV off the
       threshold or sampled 38 ps late still reported full height and width.
     - serious
     - Height is measured at the slicer clock edge about the threshold that the trim sets, and
       width is centred on the edge at that threshold.
     - ``tests/test_measure.py`` with a shifted, a late and an inverted eye. The lane's eye rows.
   * - R5
     - The aggressor phase aligned the crosstalk peak with the victim's peak at the pad, from one
       aggressor in the Python channel, not with the sampling instant at the summer.
     - serious
     - The model finds each aggressor's worst phase from the transistor crosstalk responses at the
       summer, and the lane launches each aggressor at its own phase.
     - Model tests with two unequal aggressors in both orders. The lane bench prints both delays.
   * - R6
     - ``.ci/run`` relied on a Python set up by hand. The machine's own ``python3`` refuses
       ``pip install`` and ``np.trapezoid`` needs numpy 2.
     - fatal for CI on a new machine
     - ``.ci/run`` makes a virtual environment under ``build/``, installs ``requirements.txt``
       (numpy 2, cocotb) and fails with a plain message when ngspice, the ASAP7 OSDI file,
       ``iverilog`` or ``signoff`` is missing. The channel's S-parameters are formed with
       scikit-rf.
     - ``.ci/run`` on a clean clone.
   * - R7
     - The offset bench started its own pool of four ngspice processes inside signoff's parallel
       run, and 20 ngspice processes on 8 cores were seen.
     - minor
     - One worker when ``SIGNOFF_DIR`` is set.
     - ``benches/offset.py``.
   * - R8
     - The CTLE bench replaced both summers by 3 fF when the summer netlist was missing, and the
       clock bench fell back to a controlled source with 15 ps edges when the channel was missing.
     - serious
     - Both benches fail instead, and the clock bench drives 20 ps edges.
     - ``tests/test_ctle.py`` and ``tests/test_clock.py``.

Corners and the DFE tap
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - No bench in sign-off held the sign of the DFE tap, so a tap pair wired the wrong way round
       would have passed every row until the lane ran.
     - serious
     - A ``dfe`` bench at every corner prints the tap sign, the loop time and the errors of a
       functional case at full tap that only the correct sign passes.
     - Rows ``dfe_tap_sign``, ``dfe_loop_slow``, ``dfe_functional`` and ``dfe_functional_bits``.
       The planted fault ``dfe_tap_polarity_swapped`` gives a sign of -1 and 32 errors in 92 bits
       at tt. Tests in ``tests/test_dfe_loop.py``.
   * - C2
     - The blocks had been run only at the three locked corners, not at the crossings that the
       specification's ranges allow.
     - serious
     - Each block bench ran once at four crossed corners and the clock receiver at a fifth. The
       slicer offset fails at ff with resistors and capacitors high (10.46 mV), and is listed.
       In the later whole run (design notes, Crossed corners after the lock start) the offset
       case passes; the CTLE at ss with resistors and capacitors low (reach and low-level boost),
       its high-level boost at ff, 100 C, 0.665 V, and the range deck and the corrector at ss,
       0 C fail and are listed. Four attempts on the boost are recorded in the design notes; the
       fourth met every CTLE row but left an offset seed uncalibrated at ff, and was not kept.
     - ``make crossed`` and ``doc/crossed_corners.csv``; the tables in the design notes.
   * - C3
     - At ss with every wire load doubled the DLL does not lock in the characterisation. The
       shortest line there is 162.8 ps, 4 ps under one period and over the 150 ps that the plan
       asks at ss.
     - fatal at ss with doubled loads
     - None yet.
     - ``python3 -m sharpread.lane --corner ss --wire-cap 3e-16`` and ``benches/dll_range.py``
       at ss with ``wire_cap`` doubled (design notes, section Wire loads).

Review of the training lane
---------------------------

The training lane was reviewed after it landed, with a clean-clone sign-off run, a lane on another
PRBS and other aggressor phases, DC and transient runs of the CTLE, summers and slicers with single
devices offset, and the offset bench's own calibration of single seeds on fine ramps. Each finding
below was shown by a run and fixed at its cause, or is listed as open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The offset at the slicer input was 63.9, 47.3 and 77.4 mV sigma at tt, ss and ff against a
       trim of about +-120 mV, so 4 or 5 of 20 seeds could not be calibrated. Most of it comes
       from the CTLE tails and is common to both paths.
     - fatal for ``slicer_offset_seeds``
     - A CTLE offset DAC, sign and 5-bit magnitude, at the input pair's source nodes. Calibration
       runs with the tap at code 0, searches the DAC on each slicer's own votes, sets it at the
       midpoint of the two nulls in volts and then searches each trim once.
     - Offset bench, rows ``slicer_offset`` and ``slicer_offset_seeds``. In the sign-off run of
       229c428 every one of 20 seeds calibrated at each corner, with worst residuals of 8.53,
       5.91 and 9.34 mV at tt, ss and ff and DAC values up to 11, 12 and 9 (schematic). The
       crossed case at ff with resistors and capacitors high calibrated 5 of 5 seeds with 7.55 mV.
   * - T2
     - The offset bench dropped a seed whose residual ramp, centred at a nominal 3.6 mV a code,
       missed the flip (ff seed 3, -12.7 mV on fine ramps), and a wait of 4 edges after a trim
       change rejected seeds that calibrate.
     - serious
     - Each residual flip is located on a coarse ramp about the nominal tap, moved by its span
       after a miss at most three times, and then found on a 0.25 mV ramp. A missed fine ramp
       fails the bench run with the seed named, and only a search that ends at a range end counts
       a seed as failed. Every code change is followed by 8 edges before a counted decision, and
       every ramp follows a decision 0 placed 10 mV below it, because a slicer decides about 1 mV
       lower after a 1 (tt seed 4).
     - ``tests/test_offset.py`` and the offset bench at every corner.
   * - T3
     - At ss the data eye's centre sat about 30 mV below the threshold that calibration set, and
       vertical centring on the trims stopped at codes 0 and 63 (7 of 8 lanes at tt) and took the
       midpoint in codes on a trim whose step runs from 1.5 to 8 mV.
     - serious
     - Coarse vertical centring before read centring and fine vertical centring after it, both on
       the CTLE offset DAC, with the middle of the error-free range taken in volts from a code
       table generated from the tt responses.
     - Logic-bench cases ``main``, ``shifted`` and ``offcentre``, judged in volts, and ``tap`` with
       the DFE register at code 6. The lane bench prints each path's eye centre against the
       trained threshold beside the eye height. At ss it printed -10.8 and -9.5 mV, with an
       opening of 232 mV and a height of 213 mV about the threshold (0 errors in 264 bits,
       schematic, ``python3 -m sharpread.lane --corner ss``). The remaining offset comes from the
       model's levels for the ones, which the model repairs address.
   * - T4
     - At ss the CTLE tail had 106 and 84 mV across it at the pad's low levels against 132 mV of
       saturation voltage, and the boost at setting 3 fell to 6.22 and 5.11 dB.
     - serious
     - ``lvt`` input pair and tails at 2.5 uA per fin. Tails saturated at Vref - 180 mV at every
       corner. The pad-side device is in triode at Vref + 140 mV (gain down 47 to 56%), which
       does not fit within VDD at ss together with the low end, and is left open.
     - Rows ``ctle_boost_low_level``, ``ctle_boost_high_level`` and
       ``ctle_tail_saturated_low_level`` at every corner.
   * - T5
     - The first offset DAC was sized on the nominal summer outputs, which saturate, so its step
       near value 0 was 18 to 36 mV at the slicer input and its ends drove an input device
       towards cut-off.
     - serious
     - Reach taken as the CTLE output's shift times the summers' small-signal gain, and the DAC
       scaled down to about 10 mV a step at ss.
     - Rows ``ctle_offset_reach_positive``, ``ctle_offset_reach_negative``,
       ``ctle_offset_monotonic`` and ``ctle_offset_common_mode``. The step near value 0 is
       printed by the ctle bench (10.7, 15.9 and 21.3 mV at ss, tt and ff).
   * - T6
     - The model added the pulse up linearly, so it placed the ones too high, and vertical
       centring on it left the transistor eye's centre 20 mV below the threshold at ss. With the
       ``lvt`` CTLE compressing the ones more, the model missed the transistor eye at ss by 21.4%
       (sign-off run of 229c428).
     - serious, fails ``model_agreement`` at ss
     - The victim's summed pulse passes through v - k max(v, 0)^2, with k fitted at each CTLE
       setting to the measured all-ones level, in the worst-case eye, the receiver, the pattern
       eye and the pattern levels.
     - Compressed synthetic cases in ``tests/test_model.py``. On the five lane runs' own responses
       and codes the model then differs from the transistor eye by 0.4 to 5.2%. Row
       ``model_agreement`` at every lane run; no whole sign-off run has been made since.
   * - T7
     - The model's margin was taken at the centred threshold while its eye height used the trims,
       and the eye height and crosstalk closure were taken at the best phase rather than at the
       trained code (at ss 222.5 mV at the code against 228.7 mV at the best phase).
     - serious
     - The margin, eye height, eye width and closure are taken at each slicer's trained threshold
       (trim table less the DAC shift) and at the code's ``clk`` and ``clkb`` instants, each with
       the aggressor pair that is worst for it there. The thresholds and the margin of each slicer
       are printed.
     - ``tests/test_model.py`` (triangle pulse: 10 mV off the middle costs 0.100 UI on either
       slicer, heights at codes a quarter UI apart, closure off the peak, aggressor pair in both
       orders, garbled trims and DAC codes). Row ``timing_margin``.
   * - T8
     - The step term used the ideal period/32 (5.21 ps), while the transistor steps reach 6.69 ps
       at ss on ``clkb`` and 7.34 ps at ff.
     - serious
     - Each slicer is charged twice the largest measured step of its own clock, from code 31 to 0
       included. A clock table that does not sweep one period fails.
     - Step tests with single moved edges in both orders and across the wrap. Row
       ``timing_margin``.
   * - T9
     - The model gave the whole open span as the eye width and the lane twice the shorter side.
     - minor
     - One function, ``eye.eye_width`` (the span between the nearest closing crossings about the
       sampling instant, 0 when the eye is shut there), serves the lane and the model. The margin
       already charges the sampling point's distance from the eye centre in its INL, step and
       duty-cycle terms.
     - ``tests/test_measure.py`` eye-width tests (eye off the instant, unequal sides in both
       orders, bad input). Rows ``eye_width_slow``, ``eye_width_slow_low_r`` and
       ``wire_load_eye_width``.
   * - T10
     - The 24 UI pulse record cut the CTLE's undershoot at 0.74 mV, so -2.56 mV of cursors at tt
       (setting 3) were left out, and the victim's tail leaked into the first aggressor's record.
     - serious
     - Responses are recorded over 40 UI (0.22 mV left at tt), at 47% more summer run time.
     - ``tests/test_characterise.py`` slow-tail test and ``tests/test_model.py`` record tests.
   * - T11
     - At ss the lane's compared window opened while the DCC was still recovering from the start
       of the run, where it integrates the standing clock until the first WCK edges arrive: ``dcc_ctrl`` swung from 0.247 V to 0.179 V and 0.457 V and was still
       0.33 V when the window opened, so the first ``clkb`` edges came early.
     - serious
     - The PRBS follows the first WCK edge by 40 periods instead of 15, and the lane bench prints
       the largest departure of ``dcc_ctrl`` from its final level inside the window and fails a
       run in which it exceeds 5 mV.
     - ``tests/test_lane.py`` control-error tests (a decaying swing in both directions, a window
       outside the run). Every lane run prints ``dcc_ctrl_window_mv``.
   * - T12
     - The agreement at ff and at ss with low resistors was luck, because the lower half limits
       the eye there and the model's error on the ones never showed.
     - minor
     - The lane bench prints each slicer's upper and lower half about its threshold, for the
       transistors and for the model on the same pattern.
     - ``tests/test_model.py`` halves test with a threshold moved on either slicer.
   * - T13
     - ``sharpread/characterise.py`` and ``sharpread/lane.py`` imported each other, because the
       deck builder and the timing constants lived in the lane bench.
     - minor
     - The deck builder and the constants are in ``sharpread/deck.py``.
     - No test of its own. The unit tests of both modules run on the split.
   * - T14
     - No planted circuit fault moved a row of the model: the interpolator fault was caught by the
       block bench's ``pi_inl_slow`` alone.
     - serious
     - A second interpolator fault, the four-unit and two-unit mixing branches on each other's
       weight bits, is planted in sign-off against the model bench's ``pi_inl_real_phases``. On
       the patched copy at tt the model bench printed an INL of 25.25 degrees and a margin of
       -0.022 UI (model on schematic responses, ``python3 -m sharpread.lane --until model``).
     - ``[[fault]]`` ``pi_weights_swapped`` in sign-off.
   * - T15
     - With that fault the clock sweep stopped at ss on the first code whose DCC had not settled
       (code 12, duty cycle moving 0.30 point over the measured cycles), so the bench crashed
       instead of printing the INL.
     - minor
     - The sweep lists codes whose duty cycle or edges still move, the model bench prints their
       count under the project's row ``clock_sweep_settled`` (0 allowed), and the lane bench
       refuses such a sweep.
     - ``tests/test_characterise.py`` (a code whose ``clkb`` moves 0.3% of a period is listed,
       edge wander across the period wrap in both orders) and ``tests/test_lane.py``.
   * - T16
     - ``sharpread/clock.py`` and ``sharpread/clockmeas.py`` each defined ``edges``, and only one
       of them rejected time running backwards and collapsed ngspice's repeated breakpoint
       samples. The clock bench ran in no row, so its lock-flag cases never ran.
     - minor
     - Every clock measurement is in ``sharpread/clock.py`` with one checked edge search, and the
       deck helpers are in ``sharpread/clock_deck.py``. ``make clock-cases`` runs the clock bench
       at tt, ss and ff and records every case in ``doc/clock_cases.csv``.
     - ``tests/test_clock.py`` (crossings both ways, repeated and backwards time, non-finite
       values), ``tests/test_clock_cases.py``. Every case passed at the three corners.
   * - T17
     - The lane FIFO started reading at two entries, and its two-flop pointer synchroniser added
       two more, so it ran full: an entry could be rewritten one write phase after it was read.
       With ``clk_div`` moved earlier in 32 steps, words were lost at 5 of 54 write phases for
       166.7 ps. The crossing's hold path was declared false and the logic bench held ``clk_div``
       still whatever the code, so nothing saw it.
     - serious
     - The FIFO starts at one entry and holds three words at each read. The crossing's hold path
       is timed in ``flow/constraint.sdc`` against its rewrite margin. The logic bench moves each
       lane's ``clk_div`` with the code that the logic sets, by the measured clock time of that
       code.
     - Logic bench case ``sweep``: every code after training on all eight lanes, 10,176 words with
       0 lost, repeated or out of order.
   * - T18
     - Synthesis gave 4,738 registers: each trim stored five times, an evaluation datapath per
       lane, seven word-delay stages where the byte's skew needs three, and eight 17-bit error
       counters whose adders carried the slowest setup path from the clear-on-read decode.
     - serious for the flow
     - One evaluation datapath serves the lanes in turn, each code is held once, the word delay is
       three words deep, one error counter counts a selected lane beside eight sticky error flags,
       and the clear is decoded into a register ahead of the counter. Synthesis gives 2,712
       registers and training takes 5,860 cycles (7.81 us) against 4,975.
     - The logic bench (12 cases, 0 failures) and ``tests/logic/test_logic.py``.
   * - T19
     - Every register mapped to the kit's one flop with set and reset, so each unused set pin and
       reset pin took a tie cell of its own.
     - serious for the flow
     - Reset goes to control state, the register block and status only. Data registers, FIFO
       entries and delay stages have none, and one reset-valid register gates the data outputs, so
       no output is unknown after reset. 602 tie cells remain.
     - Logic bench (``unknown_outputs = 0`` over 400 samples after reset).
   * - T20
     - ``flow/config.mk`` turned off routability- and timing-driven placement, and the detailed
       route of the 36,000-instance logic had 7,712 violations after 38 minutes.
     - serious
     - Both placement modes are on, with 40% utilisation, two sites of padding each side of every
       cell, ports left unbuffered, no filler cells and global routing kept off M2 and M3.
     - ``make flow`` on c69126a: 0 violations after four passes in 19 min 55 s on 3 threads, setup
       and hold slack +30.63 and +42.09 ps slow, +274.46 and +15.63 ps fast with the 5% derate.
   * - T21
     - ``byte_receiver`` had no ``reset_dll`` output and no ``locked`` input, so training started
       in whatever state the DLL was in.
     - serious
     - Training resets the DLL and waits for its synchronised lock flag under the time-out,
       restarts from the DLL on a loss of lock at most three times and then reports a DLL
       failure, and after training a loss of lock only sets status (DR15).
     - Logic bench cases ``lock_never``, ``lock_lost_read``, ``lock_lost_four`` and
       ``lock_lost_after``.
   * - T22
     - The clock-tree builder names its buffers after the lane clock port bits, which
       ``read_spef`` could not find again, so 72 clock buffers and their nets were timed without
       wire parasitics and only warnings were printed.
     - serious for ``flow_setup_fast``
     - The flow's timing step renames those buffers and nets before extraction and fails on any
       parasitics line that it cannot read. Fast setup slack moved from 271.46 to 274.46 ps.
     - ``tests/test_flow.py`` (an unread parasitics line fails the run).

Review of the clock path and the benches
----------------------------------------

The clock path and the way the benches were run were reviewed after the data path, model and logic
repairs, with a clean-clone sign-off run and a held-out lane at tt, ss and ff. The lane carried data
at every locked corner, and the findings below are those of the clock path and the benches. DR23
is the plan's own finding on the CI time that the fix of C1 costs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The characterisation runs went through a store keyed by each deck's content. In the sign-off
       run every model-bench row at tt, ss and ff was judged on the lane bench's simulations, and
       the copy that carried the interpolator fault took five of its six characterisation runs
       from the unpatched tree.
     - serious
     - The store is removed, so every bench and every fault copy simulates what it reports. The
       clock, summer, calibration and DAC runs of a characterisation go side by side as separate
       ngspice processes, and the trim runs follow the summer run. The clock sweep steps the 32
       codes in one transient as before, with the same settling test per code.
     - ``.ci/run`` on a clean clone, wall and CPU time stated in the README. ``tests/test_cells.py``.
   * - C2
     - ``duty_error`` was read from one interpolator code on four bench phases, while the row takes
       the worst of all 32 codes on the DLL's phases from a 45% and a 55% WCK.
     - serious
     - The dcc bench steps all 32 codes in one transient from DLL reset on the WCK of the row's
       duty through the channel pair and clock receiver, with the sweep's settling test per code,
       and prints the worst code and its figure. The first attempt's corrector rang at ss; the
       second, an integrating corrector, is in the tree (design notes, Duty-cycle row on real
       phases): 0.135 to 0.417% at tt, ss and ff in hand runs, every code settled.
     - Row ``duty_error`` at tt, ss and ff, 45% and 55% WCK, in sign-off. ``tests/test_dcc.py``.
   * - C3
     - The corrector's detector divides no device offset down, and its range and settling were
       never shown at every code on real phases.
     - serious
     - Partly mended, after three recorded attempts. The integrating corrector divides its
       preamplifier's offset over sixteen one-fin units a side and settles at every code at the
       three corners with nominal loads. It keeps 0.9 points of range at ff with a 55% WCK
       against 2 aimed at, its detector balance reaches 1.4 to 2.0 mV on codes still moving after
       a step (0.0 to 0.6 mV on settled codes), and at ss with doubled loads it does not settle;
       the third attempt's variants lost clkb edges there at 55%.
     - dcc bench hand runs (design notes, Duty-cycle row on real phases). Rows
       ``duty_error_mismatch`` and ``duty_error_mismatch_seeds`` and ``wire_load_ss``, pending.
   * - C4
     - The delay line's shortest delay at ss with doubled wire loads was 162.8 ps, 4 ps under one
       period, so the DLL never locked there and the lane had no figures at ss with doubled loads.
     - fatal at ss with doubled loads
     - 4-fin inverters and 6-fin starving devices, so the devices outweigh the wire loads:
       133.4 ps at ss with doubled loads.
     - ``python3 benches/dll_range.py`` (design notes, Delay line too slow with doubled wire
       loads). Clock bench rows ``dll_lock_wire_load``, ``dll_restart_wire_load`` and
       ``dll_lock_window_short_end_wire_load``. The clock bench passes every case at tt, ss and ff with doubled loads (hand runs, datasheet,
       Wire loads). The lane at ss with doubled loads stops because the corrector does not
       settle there (C3), so ``wire_load_ss`` stays pending.
   * - C5
     - The line must stay under two periods, because a restart after WCK stops drives the control
       voltage to 0 V.
     - serious
     - At ff with doubled loads the line passes 504 ps, so the line alone does not hold it. The lock
       detector's activity node holds the loop in reset while no WCK arrives, so a restart is a
       cold start from the shortest line.
     - Row ``dll_restart`` (ss, ff) and ``dll_restart_wire_load``. The line's length stands in
       ``signoff/pending`` (``dll_longest_ff_wire_load``).
   * - C6
     - The phase detector's blind window must stay under 50 ps at ss with doubled loads with a dead
       zone of at most 2 ps.
     - serious
     - Two single-phase halves reset by one NOR gate, a three-gate reset path: 42.5 ps at ss with
       doubled loads, dead zone under 1 ps at every corner.
     - ``python3 benches/pfd.py`` (recorded in the design notes, outside sign-off) and
       ``tests/test_clock_detector.py``.
   * - C7
     - The lock flag was a charge bucket drained by up/dn mismatch pulses, with no hysteresis and
       no window.
     - serious
     - A window detector with matched early and late delays and a 6-bit counter: the flag changes
       after 32 consecutive reference edges that disagree with it. Cleared while WCK is stopped.
     - Clock bench rows ``dll_flag_wck_held``, ``dll_flag_pinned_short``, ``dll_flag_pinned_long``,
       ``dll_flag_wck_stopped``, ``dll_restart``, ``dll_lock_window`` and
       ``dll_lock_window_short_end`` at ss and ff, four of them also at ss with doubled loads.
   * - C8
     - With the new lock detector the lane started with its activity node discharged, so the loop
       was held in reset at the start of the run and the DLL relocked from its shortest delay.
       The three lane runs at ss then failed, the DCC control voltage 6.8 to 19.4 mV off its final
       level inside the compared window.
     - serious
     - The lane starts the activity node charged, as a running WCK keeps it.
     - Lane rows at ss and at ss with resistors 15% low: 0 errors in 272 bits each after the fix.
   * - C9
     - The clock path had never been simulated with mismatch.
     - serious
     - ``make clock-mismatch`` runs the whole clock path, delay line included, over 20 seeds at tt
       (datasheet, Clock path under mismatch). On the clock path before the DLL repair it gave INL
       up to 13.05 degrees, duty-cycle error up to 4.05% and 3 seeds whose DLL did not lock, all
       recorded. The mismatch INL is not yet charged in the model's margin.
     - ``doc/clock_mismatch.csv``, ``tests/test_own_copies.py``. Rows ``duty_error_mismatch`` and
       ``duty_error_mismatch_seeds`` pending.
   * - C10
     - The DLL repair raised the interpolator INL on real phases from 3.34 to 7.25 degrees at tt
       and from 6.22 to 10.53 degrees at ff, and the tap spacing error at tt from 1.64 to 2.97 ps.
     - minor
     - Not mended. Every figure is within the 15 degree limit. ``ph0`` likely sees a different
       edge from the starved-stage taps.
     - Rows ``pi_inl_real_phases`` and ``timing_margin``. The cause was traced to ``ph0``'s edge
       and the line's unequal loads, and a line with matched loads was tried and not taken
       (design notes, Tap spacing and the line's loads).
   * - C11
     - The byte's routing load on the DLL phases was a fixed capacitance, so the runs with doubled
       wire loads did not double it.
     - minor
     - The load is five times ``wire_cap`` beside the seven lane inputs, in the lane deck and the
       clock bench.
     - Clock bench rows at ss with doubled loads; hand runs at tt and ff with doubled loads.
   * - C12
     - The lock detector's counter of static flops with clears took 351 devices and most of the
       clock bench's CPU time.
     - minor
     - Single-phase toggle flops with a clear and samplers without one: 208 devices, the clock
       bench 14 to 32% cheaper a corner and the sweep 14% (design notes, Lock detector cost).
     - Clock bench rows at ss and ff; ``.ci/run`` CPU time in the README.
   * - DR23
     - With no shared runs the plan's CI came to about 400 CPU minutes.
     - serious
     - The interpolator fault is aimed at ``pi_inl_real_phases_slow``, the same figure at ss alone,
       so its copy characterises once. The flow carries no planted fault, because no block is
       drawn on ASAP7, so the flow fault left the pending list. The clock bench rows are held at ss
       and ff. The clock sweeps start the DLL at its lock point and take fewer cycles a code at tt
       and ff (design notes, Clock sweeps over CI's limits).
     - ``.ci/run`` wall and CPU time, stated in the README.
   * - C13
     - Six statements read false: ``pi_code`` writes after training, DLL rows from before the
       redesign, where the margin's noise acts, the offset row, two tables' run, ``prbs_select``.
     - minor
     - Corrected from the project's own runs.
     - Datasheet and README.
