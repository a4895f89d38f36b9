sharpread datasheet
===================

sharpread receives one byte of a graphics-memory read port: eight single-ended DQ lanes at
12 Gb/s NRZ and a forwarded 6 GHz clock (WCK), on the ASAP7 predictive 7 nm PDK at 0.70 V. Each lane
delivers eight bits in time order with their own 1.5 GHz clock, and the byte's logic trains the
lanes and assembles 16-bit words at 750 MHz. Every figure is marked with its source. A schematic
figure is from a simulation in ngspice 45 with the ASAP7 BSIM-CMG models, a model figure is from
the peak-distortion model built from those simulations at the same corner, and an RTL figure is
from the training logic in Icarus. None comes from an extracted layout, because no block is drawn.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - typical
     - 0.700
     - 25
     - nominal
   * - ss
     - slow
     - 0.665
     - 100
     - +15%
   * - ff
     - fast
     - 0.735
     - 0
     - -15%

Every local net carries 0.15 fF (``wire_cap``). The lane is also run at ss with resistors 15% low,
which gives the smallest swing, and at tt with every wire load doubled in place of a layout. The
slow corner is hot on this kit: an inverter chain at ss and 0.665 V is 9% slower at 100 C than at
0 C (design notes).

Lane
----

.. list-table:: rx_lane ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``pad``
     - in
     - DQ pad, terminated in 40 ohm to ``vtt`` inside the lane
   * - ``vtt``
     - supply
     - termination supply at VDD, kept apart so its current stays out of the energy figure
   * - ``vref``, ``nbias``
     - in
     - reference at 0.829 VDD and the bias gate voltage, both made once for the byte
   * - ``ph0``, ``ph90``, ``ph180``, ``ph270``
     - in
     - quadrature phases of the DLL
   * - ``pi4`` to ``pi0``, ``ctle1``, ``ctle0``, ``dfe3`` to ``dfe0``
     - in
     - interpolator code, CTLE setting and DFE tap, from the registers
   * - ``te5`` to ``te0``, ``to5`` to ``to0``
     - in
     - slicer offset trims of the even and odd paths
   * - ``co5`` to ``co0``, ``cal_en``
     - in
     - CTLE offset DAC (``co5`` the sign, ``co4`` to ``co0`` the magnitude) and the calibration switch
   * - ``data0`` to ``data7``, ``clk_div``
     - out
     - eight bits in time order and their 1.5 GHz clock; data change just after ``clk_div`` falls
   * - ``dcc_ctrl``
     - out
     - duty-cycle corrector control voltage, for start-up and probing
   * - ``vdd``, ``vss``
     - supply
     - core supply and ground

The pad is terminated in 40 ohm to ``vtt``. The CTLE is a pseudo-differential ``nmos_lvt`` pair
with 1.8 kohm of degeneration and a 2-bit degeneration capacitor, referenced to Vref, with tails
that stay saturated down to a pad level of Vref - 180 mV at ss. A series PMOS opens between pad and
CTLE gate while ``cal_en`` is asserted, and a shunt PMOS ties the gate to Vref, so the pad is never
tied to Vref. A 6-bit offset DAC (sign and 5-bit magnitude) mirrored from ``nbias`` sources current
into one source node of the input pair and sinks the same current from the other, so it moves the
CTLE output apart without moving its common mode. It takes out the offset that the CTLE and the
summers make in common to both paths. Two summers add the CTLE output to a 4-bit tap current that
the other path's slicer steers directly. Each StrongARM slicer
has a 6-bit trim by an unbalanced auxiliary pair and a NOR SR latch that holds its decision for a
full clock period. Each path is divided 1:4 by C2MOS latches clocked at 3 GHz and 1.5 GHz from
dividers of the slicer clock, with no reset, so word alignment in the logic sets the rotation.

Offset calibration runs with ``cal_en`` asserted and the tap at code 0, where the two slicers cannot
hold each other and the null lies within 1 mV of the data-mode threshold. The offset DAC is searched
on each slicer's own votes with both trims at code 32, and set at the midpoint of the two nulls in
volts from a code table. Each slicer's trim is then searched once. The offset DAC's table is
characterised at each corner as the CTLE output's shift times the summers' small-signal gain,
because in use the DAC cancels an offset and leaves the summers near balance.

Vref is 0.829 VDD from a divider, while the specification places it at VDD - 120 mV, so it sits
6.3 mV high at ss and 5.7 mV low at ff. The 15% resistor spread also moves the signal's mid-level
about 24 mV from Vref at the pad. Offset calibration cannot see either, because the pad is
disconnected. Vertical centring moves the offset DAC to the middle of the error-free range in
volts and takes out both, together with the shift of the eye centre that the compression of the
ones causes.

Clock path
----------

.. list-table:: rx_clock ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``wck_t``, ``wck_c``
     - in
     - forwarded clock pads, each terminated in 40 ohm to ``vtt``
   * - ``reset_dll``
     - in
     - holds the line at its shortest delay and masks the first reference edge after release
   * - ``ph0``, ``ph90``, ``ph180``, ``ph270``
     - out
     - quadrature phases at 6 GHz
   * - ``locked``
     - out
     - asserted after 32 consecutive reference edges with the feedback inside the lock window, deasserted after 32 outside it, and low while WCK is stopped
   * - ``vctrl``
     - out
     - DLL control voltage, for start-up and probing
   * - ``nbias``, ``vdd``, ``vss``
     - in, supply
     - bias, core supply and ground

The clock receiver is a two-stage differential amplifier whose first stage is degenerated with a
capacitor, so it undoes the channel's extra loss at 6 GHz and keeps the input duty cycle. Four
delay stages, each of four 4-fin inverters starved on both sides by 6-fin devices from a replica,
are locked to one period by a phase-frequency detector of two single-phase halves reset by one NOR
gate (a blind window of 42.5 ps at ss with doubled wire loads) and a charge pump into a 150 fF loop
capacitor. The first reference edge after ``reset_dll`` is masked, so any shortest delay below one
period locks to exactly one period. The lock flag is a window detector: the reference samples the
feedback through matched delays about 13 to 15 ps early and 16 to 21 ps late, and a 6-bit counter
changes the flag after 32 consecutive reference edges that disagree with it. An activity node,
charged by every reference edge, clears the flag and holds the loop in reset within 1.6 to 3.6 ns
after WCK stops, so a restart is a cold start from the shortest line. Each lane's interpolator picks two adjacent phases with its two high code bits
and mixes them in eight steps of tri-state units on a 24 fF node, which is then restored through an
AC-coupled self-biased inverter. The duty-cycle corrector skews the falling edge only, so it never
moves the interpolator's phase. Its detector is a NAND SR latch set by the rising edge of ``clk``
and reset by the rising edge of ``clkb``, both at the slicer pins. Each latch output is integrated
on a 700 fF capacitor, and a preamplifier of sixteen one-fin units a side and a transconductor turn
the difference into ``dcc_ctrl``. A splitter with equal stage counts drives ``clk`` and ``clkb``.

Logic
-----

The byte's logic (``rtl/``, top module ``byte_receiver``) takes each lane's eight bits on the lane's
own ``clk_div``, assembles 16-bit words on that clock and moves them through a four-entry
mesochronous FIFO with Gray-coded pointers to the controller's 750 MHz clock. The FIFO starts
reading after one entry, so with its two-flop pointer synchroniser it holds three words at each read
and a word is rewritten no sooner than a whole word after it is read. A word rotator
(``word_slip``) and a word delay of up to three words after the FIFO line all eight lanes up on the
same unit interval. Each lane has a self-synchronising PRBS7 checker that also counts every run of
seven zeros as an error, because PRBS7 never holds one and a dead lane would otherwise pass.

.. list-table:: byte_receiver ports
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Description
   * - ``clk``, ``reset_n``
     - in
     - 1, 1
     - controller clock at 750 MHz, asynchronous reset released through a synchroniser in every clock domain
   * - ``lane_clk_div``, ``lane_data``
     - in
     - 8, 64
     - each lane's ``clk_div`` and its eight bits at ``[8l +: 8]``, bit 0 earliest (even slicer); data change after ``clk_div`` falls and are captured as it rises
   * - ``reg_write``, ``reg_read``, ``reg_address``, ``reg_write_data``
     - in
     - 1, 1, 8, 16
     - register bus, one-cycle strobes
   * - ``reg_read_data``
     - out
     - 16
     - valid the cycle after ``reg_read``
   * - ``locked``
     - in
     - 1
     - the DLL's lock flag, synchronised into the controller clock
   * - ``reset_dll``
     - out
     - 1
     - holds the DLL in reset for 16 cycles at the start of training and after a loss of lock
   * - ``pi_code``, ``trim_even``, ``trim_odd``
     - out
     - 40, 48, 48
     - each lane's interpolator code at ``[5l +: 5]`` and trims at ``[6l +: 6]``
   * - ``ctle_offset``
     - out
     - 48
     - each lane's CTLE offset DAC code at ``[6l +: 6]``
   * - ``cal_en``, ``ctle_code``, ``dfe_code``
     - out
     - 1, 2, 4
     - shared by the byte; ``dfe_code`` is 0 while ``cal_en`` is asserted
   * - ``pattern_select``
     - out
     - 1
     - asks the memory for the read-training pattern during word alignment
   * - ``byte_words``, ``byte_valid``
     - out
     - 128, 1
     - lane ``l`` at ``[16l +: 16]``, bit 0 earliest, all lanes from the same unit interval

.. list-table:: Registers
   :header-rows: 1

   * - Address
     - Register
     - Width
     - Access
     - Use
   * - 0x00
     - ``ctle_code``
     - 2
     - rw
     - CTLE degeneration setting
   * - 0x01
     - ``dfe_code``
     - 4
     - rw
     - DFE tap current
   * - 0x02
     - ``train_ctrl``
     - 6
     - rw
     - bit 0 start (reads 0), bits 1 to 4 skip offset calibration, read centring, vertical centring, word alignment, bit 5 enables PRBS error counting
   * - 0x03
     - ``timeout``
     - 16
     - rw
     - cycles allowed for each training step, 4096 after reset
   * - 0x04
     - ``train_status``
     - 14
     - ro
     - bit 0 busy, bit 1 done, bit 2 timed out, bits 6:3 the step that timed out, bit 7 DLL locked, bits 10:8 the current step, bit 11 no lock within the time-out, bit 12 DLL failed (a fourth loss of lock during training), bit 13 lock lost after training
   * - 0x05
     - ``failed_slicers``
     - 16
     - ro
     - bit 2l + path (0 even): the search ended at a range end without the slicer changing state, or the step timed out
   * - 0x06
     - ``failed_lanes``
     - 8
     - ro
     - no error-free code, errors at the centred trims, no word rotation found, or a time-out
   * - 0x07
     - ``prbs_loopback``
     - 1
     - rw
     - the checkers read the byte's own PRBS7 generator
   * - 0x08 + l
     - ``pi_code[l]``
     - 5
     - rw
     - written by read centring
   * - 0x10 + 2l + path
     - ``trim[l][path]``
     - 6
     - rw
     - 32 after reset, written by calibration
   * - 0x20 + l
     - ``word_slip[l]``
     - 4
     - rw
     - word rotation, written by word alignment
   * - 0x28 + l
     - ``word_delay[l]``
     - 2
     - rw
     - words of delay after the FIFO (0 to 3), written by word alignment
   * - 0x30
     - ``prbs_errors``
     - 16
     - ro, clear on read
     - saturating count of the selected lane's checker errors. After a change of ``prbs_select``, read it once and discard that count, because the checker first sees the previous lane's bits.
   * - 0x31
     - ``prbs_select``
     - 3
     - rw
     - the lane whose errors ``prbs_errors`` counts
   * - 0x32
     - ``prbs_sticky``
     - 8
     - ro, clear on read
     - bit l is set by any checker error on lane l
   * - 0x38 + l
     - ``ctle_offset[l]``
     - 6
     - rw
     - CTLE offset DAC, bit 5 the sign, 0 after reset, written by calibration and both vertical centring steps

Host writes to the lane code registers are ignored while training runs. A change of ``pi_code``
can lose or add a slicer clock edge, which moves the lane's bits within its word, so word alignment
must be run again after any write of ``pi_code`` outside training. The CTLE setting and the
DFE tap are written before training starts. Training first resets the DLL and waits for its
synchronised lock flag, then runs five steps, each under the ``timeout`` count. A loss of lock
during training restarts it from the DLL, at most three times, and a fourth loss ends it with the
DLL failure bit and every lane flagged. After training a loss of lock only sets its status bit. One
evaluation datapath serves the eight lanes in turn, and every trial applies its codes, waits 16 cycles and counts over a fixed
window that includes its last cycle. Every search is binary. The vertical searches count the ones
among the first 254 bits of PRBS7 (two whole periods, 128 ones when clean), so a threshold above
the signal gives fewer ones and one below it more, and the search can start anywhere.

.. list-table:: Training at tt (RTL on the model, ``logic`` bench, main case)
   :header-rows: 1

   * - Step
     - Work
     - Cycles
   * - DLL lock
     - ``reset_dll`` for 16 cycles, then the lock flag through its synchroniser
     - 46
   * - offset calibration
     - ``cal_en`` asserted and the tap at code 0 throughout. The offset DAC is searched on the even slicer's votes and then on the odd slicer's, with both trims at 32, each over 64 decisions a trial, and set at the midpoint of the two nulls in volts from the code table. Both trims are then searched, each ending on the code whose vote is nearer one half.
     - 850
   * - coarse vertical centring
     - at four interpolator codes a quarter UI apart, the lower and upper edges of the error-free DAC range by bisection, the widest range kept and the DAC set at its middle in volts
     - 2242
   * - read centring
     - all 32 interpolator codes, 256 bits each. A code counts as open when it and the code one unit interval later are both error-free, and the widest circular run of the 16 folded codes is centred.
     - 1538
   * - fine vertical centring
     - the same edge searches at the chosen code, the DAC set at the middle of the range in volts. A search that ends at a range end flags the lane.
     - 562
   * - word alignment
     - the read-training pattern (eight distinct 16-bit words, any wrong window at least 3 bits from every word) finds each lane's rotation among 16 and its word delay, one lane at a time over four words a rotation
     - 622
   * - total
     - 7.81 us at 750 MHz
     - 5860

The code table (``rtl/ctle_offset_table.svh``) holds the DAC's shift at each signed value in steps
of 0.1 mV. It is generated from the tt responses by ``python3 -m sharpread.dac_table``, so at ss
and ff the logic centres on the tt table while the DAC follows its own corner. A lane whose common
offset and eye together reach past the DAC's range is flagged by fine vertical centring even when
it carries data, because the middle of its error-free range is then unknown.

A step that finds nothing flags the lane or slicer in ``failed_lanes`` or ``failed_slicers``, and a
step that runs out of cycles sets ``timed out`` and the step's bit. The logic bench
(``python3 tests/logic/run.py``, cocotb on Icarus) closes these loops around the model with the tt
responses, with every slicer's offset, every lane's common offset and every lane's divider and
FIFO pointer state drawn from fixed seeds. It judges calibration and vertical centring in volts:
after calibration each slicer's residual, the lane's own offsets plus the trim threshold plus the
DAC shift, must be within 10 mV of its null, and after vertical centring the threshold must sit
within one DAC step and 3 mV of the middle of the error-free range that the model gives over all
PRBS7 patterns at the chosen code. Its cases are:

.. list-table:: Logic bench cases
   :header-rows: 1

   * - Case
     - What it holds
   * - main
     - eight lanes train error-free, deliver words of one unit interval and meet calibration and centring in volts; the tap is 0 only under ``cal_en``
   * - tap
     - the DFE register at code 6: the tap is 0 under ``cal_en`` and 6 outside it, and every slicer's residual stays within 10 mV in volts
   * - shifted
     - a 24 mV mid-level shift on a small eye is centred
   * - offcentre
     - a 44 mV eye 30 mV below the calibrated null, where no code is error-free at the calibrated threshold, trains on every lane
   * - faults
     - late errors in read centring's windows are seen, and a common offset beyond the DAC, a stuck-low lane and slicers beyond the trim's reach are flagged
   * - beyond
     - thresholds beyond the signal, calibration and vertical centring skipped, are flagged
   * - timeout
     - a 200-cycle time-out is flagged
   * - sweep
     - after training, every lane's interpolator code is stepped through all 32 codes with its ``clk_div`` moved by the code's measured clock time (``clk_div`` moved by the code's clock time only; the slicer clock edge that a code change can lose is not modelled), and a counting pattern crosses the FIFO with no word lost, repeated or out of order
   * - lock_never
     - a DLL that never locks ends training with the time-out and the DLL's time-out bit
   * - lock_lost_read
     - a loss of lock in read centring restarts training from the DLL, which then completes
   * - lock_lost_four
     - four losses of lock end training with the DLL failure bit and every lane flagged
   * - lock_lost_after
     - a loss of lock after training sets its status bit and starts no training

Its last run on the tt responses of this tree (``python3 tests/logic/run.py``, RTL) printed 0
failures in 12 cases, 7 flagged calibrations, 16 word rotations reached, 10,176 words through the
FIFO over the 32-code sweep with 0 faults, 4,096 PRBS7 bits checked and 0 unknown outputs after
reset.

Model
-----

The peak-distortion model (``sharpread/model.py``) is built at each corner from transistor runs
made by the same bench at that corner (``sharpread/characterise.py``): the summer pulse response of
every CTLE setting from the far-end launch, each aggressor's crosstalk at the summer, the tap at all
16 DFE codes, the calibration level, the slicer threshold against trim code, and the times of the
``clk`` and ``clkb`` rising edges at the slicer pins for all 32 interpolator codes, timed from the
far-end WCK launch through the channel pair, clock receiver, DLL, interpolator, DCC and splitter.
The model samples in absolute time. It finds the worst data pattern and the worst phase of each
aggressor by peak distortion, keeps the eye's upper and lower halves apart against the threshold,
chooses the CTLE setting and DFE tap with the largest worst-case eye, and gives the timing margin at
1e-12 for each slicer at its trained threshold (the trim table less the CTLE offset DAC's shift)
about its own sampling instant at the trained interpolator code. The margin is the worst-case eye
width where both halves clear 7.03 mV (1 mV rms at the slicer input (the summer output), Q = 7.03) less four separate terms:
random jitter (2 x 7.03 x 0.7 ps rms), the absolute duty-cycle error at the trained code, twice the
interpolator INL, and twice the largest measured step between neighbouring codes of that slicer's
clock, because read centring finds both edges of the open run only to a step. The eye height, eye
width and crosstalk closure are taken at the same instants, each with the aggressor delays that are
worst for it there. The eye width, in the model and in the lane alike, is the open span between
the nearest closing crossings before and after the sampling instant. A margin from the model is an
estimate under those noise and jitter assumptions, not a measured error rate.

Block results
-------------

The block benches drive each block through a real source impedance and load it with its next
stage. The figures below were printed by the named bench in this tree; ``signoff run`` repeats the
ones that a row of the specification holds.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 33

   * - Figure
     - tt
     - ss
     - ff
     - Bench
   * - CTLE boost at 6 GHz over DC, setting 3, pad at Vref (dB)
     - 9.62
     - 8.90
     - 9.21
     - ``ctle``, loaded by both summers
   * - CTLE boost, setting 3, pad at Vref - 180 mV and Vref + 140 mV (dB)
     - 8.09, 7.10
     - 6.78, 6.84
     - 8.22, 6.40
     - ``ctle``
   * - CTLE boost, settings 0, 1, 2 at ss (dB)
     -
     - 1.1, 6.3, 8.2
     -
     - ``ctle``
   * - CTLE DC gain at Vref, Vref - 180 mV and Vref + 140 mV (V/V)
     - 0.87, 0.90, 0.45
     - 0.81, 0.85, 0.43
     - 0.89, 0.91, 0.40
     - ``ctle``; the pad-side device is in triode at Vref + 140 mV
   * - CTLE tail drain-source voltage over saturation, pad at Vref - 180 mV (mV)
     - 40.7
     - 18.2
     - 68.7
     - ``ctle``
   * - CTLE output common mode (V)
     - 0.511
     - 0.495
     - 0.528
     - ``ctle``
   * - CTLE supply current (uA)
     - 483
     - 390
     - 627
     - ``ctle``
   * - Offset DAC reach at the slicer input, each way (mV)
     - 449
     - 307
     - 587
     - ``ctle``, CTLE output shift times the summers' small-signal gain
   * - Offset DAC step about value 0, smallest step (mV)
     - 15.9, 11.5
     - 10.7, 8.5
     - 21.3, 13.9
     - ``ctle``, monotonic at every corner
   * - Summer input common mode, largest move over the DAC's values (mV)
     - 5.3
     - 1.4
     - 3.8
     - ``ctle``
   * - Vref shift with ``cal_en`` asserted (mV)
     - -0.005
     - -0.011
     - -0.002
     - ``ctle``
   * - Summer tap at code 15 (mV differential)
     - 78.6
     -
     -
     - ``benches/summer_char.py``
   * - Slicer clock to ``q``, mean (ps)
     - 24.6
     - 32.3
     - 20.2
     - ``dfe``, each slicer loaded by the demultiplexer's first latches
   * - DFE loop, slicer clock to the other summer's tap settled within 10%, full tap (ps)
     - 39.7
     - 51.8
     - 32.7
     - ``dfe``
   * - Sign of the tap step against a positive first post-cursor
     - cancels
     - cancels
     - cancels
     - ``dfe``
   * - DFE functional case, errors in 92 bits (main cursor 81 mV, post-cursor 54 mV, full tap)
     - 0
     - 0
     - 0
     - ``dfe``; with the tap polarity swapped, 32 errors at tt
   * - Slicer residual offset after trim in data mode, worst of 20 seeds (mV)
     - 8.53 (20 of 20 seeds)
     - 5.91 (20 of 20 seeds)
     - 9.34 (20 of 20 seeds)
     - ``offset``, every seed calibrated
   * - DLL lock flag from the release of ``reset_dll`` (ns, schematic)
     - 11.55
     - 14.62
     - 10.01
     - ``make clock-cases``, worse of 45% and 55% input
   * - DLL fourth-tap error after lock (ps, schematic)
     - 0.46
     - 0.60
     - 0.42
     - ``make clock-cases``
   * - DLL tap spacing error, rising and falling (ps, schematic)
     - 2.97, 4.08
     - 2.97, 1.39
     - 3.51, 5.63
     - ``make clock-cases``
   * - DLL control voltage ripple after lock (mV, schematic)
     - 1.12
     - 0.91
     - 1.61
     - ``make clock-cases``
   * - DLL lock window, early and late side (ps, schematic)
     - 13.0, 17.9
     - 15.2, 21.5
     - 11.3, 15.4
     - ``make clock-cases``
   * - DLL lock flag with WCK held at the far end from reset (schematic)
     - low
     - low
     - low
     - ``make clock-cases``, ``idle_locked``
   * - DLL lock flag fall after WCK stops (ns, schematic)
     - 2.54
     - 3.43
     - 1.58
     - ``make clock-cases``, ``unlock_ns``
   * - DLL charge pump up and down at the lock point (uA, schematic)
     - 38.7, 38.9
     - 28.5, 29.1
     - 52.7, 52.7
     - ``pump``
   * - DLL line delay, shortest at ss and longest at ff (ps)
     -
     - 125
     - 239
     - ``benches/dll_range.py``
   * - Interpolator codes over one period
     - 32
     - 32
     - 32
     - ``pi``
   * - Interpolator INL on bench phases (degrees)
     - 3.98
     - 2.77
     - 8.00
     - ``pi``, ss in sign-off, tt and ff by hand
   * - Duty-cycle error after correction, worst of 32 codes on the DLL's phases, 45% and 55% WCK (%)
     - 0.177, 0.190
     - 0.169, 0.244
     - 0.196, 0.488
     - ``dcc``, absolute value
   * - DCC range to spare, worst code and side, 45% and 55% WCK (points)
     - 6.7, 4.1
     - 20.9, 17.0
     - 2.3, 0.9
     - ``dcc`` by hand, commit e7339c8

The benches named by file are development benches (``make characterise``) and are not part of
``signoff run``. The duty-cycle, pump and ss interpolator figures are from the ``signoff run`` that
the README quotes (schematic). Each dcc run is one transient from the DLL started near lock through
all 32 codes on the WCK of its duty. The range to spare comes from the dcc bench's range run, which
sign-off leaves out, in hand runs of commit e7339c8, when the sweep started from reset with 12 cycles
a code at every corner; the design notes (Duty-cycle row on real phases) give those runs'
settling, detector balance and CPU time. The DLL figures are from ``make clock-cases`` on this tree, which runs the
clock bench at each corner and writes every case, the lock-flag cases among them, to
``doc/clock_cases.csv`` (schematic). Every case passed at tt, ss and ff: the flag stayed low with
WCK held (peak at most 22 uV) and fell 2.54, 3.43 and 1.58 ns after the last WCK edge. The ``dfe`` figures are from one ``signoff sim`` run at each corner on the schematic. The longest delay at ff is a lower bound from a 20 mV grid of control voltages.

Demultiplexer
-------------

.. list-table:: demux ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``d_even``, ``d_odd``
     - in
     - decisions of the even and odd slicers, each held for one period of ``clk``
   * - ``clk``, ``clkb``
     - in
     - slicer clocks at 6 GHz, taken at the slicer pins
   * - ``data0`` to ``data7``
     - out
     - eight bits in time order, ``data0`` from the even slicer
   * - ``clk_div``
     - out
     - 1.5 GHz clock of the eight bits
   * - ``vdd``, ``vss``
     - supply
     - core supply and ground

The demultiplexer divides ``clk`` by two into two 3 GHz phases in quadrature and divides again to
the 1.5 GHz word clock. Each slicer output is split into an early and a late bit by C2MOS latches
on its 3 GHz phase, and a second stage on the 1.5 GHz clock lines the four bits up on the eight
outputs. The bits change just after ``clk_div`` falls, and the logic captures them on the next
rising edge, half a period (333 ps) later.

The demux testbench (``python3 benches/demux.py``) drives ``clk`` and ``clkb`` through 3-fin
inverters from 15 ps source edges and the slicer inputs through 2-fin inverters. It loads the
clocks with 1.5 fF and the inputs with 1 fF in place of the slicer clock input and the summer tap,
and every output with 1 fF. It sends 192 PRBS7 bits, each changing 28.4 to 30.4 ps after its slicer
clock (``clk`` for ``d_even``, ``clkb`` for ``d_odd``) rises at the pins, samples the outputs at every rising edge of ``clk_div`` after the first 2 ns and
compares them with the bits sent at the best even offset. Setup and hold are taken at the pins from
the last change of any output before each rising edge of ``clk_div`` and the first change after
it. The input figures are taken the same way at the first-stage latches, against both edges of
their 3 GHz clocks, and the worse of the two paths is given.

.. list-table:: Demultiplexer timing (schematic, ``python3 benches/demux.py --corner`` at the column's corner)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Bit errors / bits compared (schematic)
     - 0 / 168
     - 0 / 168
     - 0 / 176
   * - Setup of ``data0`` to ``data7`` to ``clk_div`` rising (ps, schematic)
     - 299.17
     - 287.93
     - 305.69
   * - Hold of ``data0`` to ``data7`` after ``clk_div`` rising (ps, schematic)
     - 360.52
     - 369.80
     - 355.11
   * - Data change after ``clk_div`` falls, earliest and latest (ps, schematic)
     - 36.08, 42.46
     - 48.75, 56.94
     - 28.79, 34.08
   * - Input setup at the first-stage latches, worse path (ps, schematic)
     - 81.15
     - 89.35
     - 76.02
   * - Input hold at the first-stage latches, worse path (ps, schematic)
     - 79.01
     - 67.01
     - 85.83

``signoff sim signoff/sharpread.toml demux --corner ss`` gave the same ss figures to the last digit.
The flow's input delays are the earliest data change at ff and the latest at ss.

The rows ``demux_setup`` and ``demux_hold`` hold setup and hold at the pins to at least 70 and 74 ps at every corner. These are the
largest setup and hold times of the flip-flop that captures the bits in the logic
(``DFFASRHQNx1_ASAP7_75t_R``) over the whole slew table of the kit's slow RVT library at 0.63 V and
100 C. The input rows ask for 9 ps of setup and 14 ps of hold. The slicer's clock to ``q`` runs from
16.7 ps at ff to 37.3 ps at ss (schematic, every change of ``q`` in the functional case of
``python3 benches/dfe_loop.py --corner ff`` and ``--corner ss``), so the slicer's data can change
up to 9 ps later and 14 ps earlier than the testbench's. The first-stage latches' own aperture has
not been measured.

Lane results
------------

The lane bench is the model bench carried on. At its corner it characterises the blocks on
transistors, builds the model, chooses the CTLE setting, the DFE tap and each aggressor's worst
phase on it, runs the RTL training of the byte in Icarus on that model (the victim lane with no
slicer offset, because the transistor lane has no mismatch), and then runs the whole lane on
transistors with the codes that the logic chose: the far-end open-drain drivers, the coupled route
with both aggressors switching (PRBS9 and PRBS11, each at its own worst phase), the pads and
terminations, the clock path and the data path. The lane first stands for 1 ns with ``reset_dll``
asserted, then starts with the DLL and DCC control voltages that the characterisation settled to
at that corner, and the lock flag must rise during the run. The PRBS follows the first WCK edge
by 40 periods, so the DCC has recovered from the start of the run, and a run in which the DCC
control voltage (averaged over a clock period) departs by more than 5 mV from its final level
inside the compared window fails. 284 PRBS7 bits are sent and the bits
from the demultiplexer after the first 24 are compared with those sent, over one PRBS period of
alignment, and a run that compares fewer than 254 bits fails. The eye is measured at the slicer
clock edges about the threshold that the trained trim sets (from the characterised trim table),
beside the eye's own centre (the mean of the lowest one and the highest zero at those edges), and
the model's eye is computed for the same victim and aggressor patterns and codes. Each figure below
is from ``python3 -m sharpread.lane`` at the corner in the ``signoff run`` that the README quotes.
A run this short proves no error rate.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss, resistors -15%
     - tt, wire loads x2
   * - PRBS7 errors / bits compared (schematic)
     - 0 / 264
     - 0 / 272
     - 0 / 272
     - 0 / 272
     - 0 / 272
   * - Summer eye height at the slicer clock edge about the trained threshold, worse path (mV, schematic)
     - 256
     - 230
     - 193
     - 124
     - 256
   * - Summer eye opening about its own centre, worse path (mV, schematic)
     - 271
     - 233
     - 244
     - 134
     - 271
   * - Eye centre less trained threshold, even and odd path (mV, schematic)
     - -7.5, -7.5
     - -1.9, -1.3
     - 25.7, 21.1
     - 4.4, 5.0
     - 4.8, 7.4
   * - Summer eye width about the slicer clock edge at the trained threshold, worse path (UI, schematic)
     - 0.90
     - 0.90
     - 0.82
     - 0.88
     - 0.88
   * - Model eye height on the same pattern and codes (mV, model)
     - 244
     - 224
     - 200
     - 126
     - 254
   * - Model against schematic eye height (%)
     - 4.7
     - 2.5
     - 3.9
     - 1.6
     - 0.8
   * - Energy, clock path charged whole (pJ/bit, schematic)
     - 0.21
     - 0.17
     - 0.28
     - 0.20
     - 0.22
   * - DLL fourth-tap error during the run (ps, schematic)
     - 0.44
     - 0.56
     - 0.57
     - 0.72
     - 0.95
   * - DCC control voltage off its final level in the window, period average (mV, schematic)
     - 1.51
     - 1.08
     - 2.03
     - 1.12
     - 1.29
   * - CTLE, DFE, interpolator, even and odd trim codes, CTLE offset code (RTL on the model)
     - 3, 0, 3, 31, 32, 0
     - 3, 1, 8, 31, 31, 3
     - 3, 0, 11, 31, 31, 0
     - 3, 1, 5, 32, 31, 0
     - 3, 0, 14, 31, 32, 1

The lane bench also prints each slicer's upper and lower half about its threshold beside the
model's on the same pattern. At ss the transistor halves are 115.9 and 119.7 mV (even) against
the model's 117.2 and 112.9 mV, and at ff 147.7 and 96.4 mV against 138.3 and 100.1 mV.

At ff the trained threshold sits 26 mV below the centre of the eye, against 6.5 mV in the
sign-off run of 27b3f5a with the earlier, larger logic. Trained on the same ff responses, that
logic set the CTLE offset code to 33 (one step negative) and the present logic leaves it at 0,
so fine vertical centring now ends one DAC step away at ff. The logic bench judges centring at tt
only, where it holds. Every row is still met at ff, but the eye about the threshold fell from 235
to 194 mV and the model margin from 0.406 to 0.368 UI. The cause in the centring search is not yet
found.

The aggressor delays that the model chose were 53, 64, 49, 59 and 54 ps for the first aggressor in
the five runs. The energy excludes the termination supply ``vtt`` and includes the clock receiver,
DLL, Vref and bias charged whole to the lane. It is far below the plan's 11.7 mW estimate, mainly
because the CTLE, the demultiplexer and the interpolator with the DCC draw much less than budgeted.
The summer eye at tt from the first lane is shown in ``eye_tt.png`` (made by ``make plots``, not
remade for this tree).

.. image:: eye_tt.png

Timing margin
-------------

The model bench (``python3 -m sharpread.lane --until model``) prints the margin at the code that
the logic trained, split into its terms, for the worse slicer at its trained threshold. The figures
are from the ``signoff run`` that the README quotes. They are model estimates that
assume 0.7 ps rms clock-to-data jitter and 1 mV rms at the slicer input (the summer output) at 1e-12 (Q = 7.03).

.. list-table::
   :header-rows: 1

   * - Term (UI unless named, model)
     - tt
     - ss
     - ff
   * - worst-case eye width about the sampling instant at the trained threshold at 1e-12
     - 0.812
     - 0.841
     - 0.732
   * - random jitter, 2 x 7.03 x 0.7 ps
     - 0.118
     - 0.118
     - 0.118
   * - absolute duty-cycle error at the trained code
     - 0.002
     - 0.000
     - 0.002
   * - twice the interpolator INL
     - 0.101
     - 0.062
     - 0.150
   * - twice the largest measured interpolator step (even and odd clock, ps)
     - 0.173 (7.20, 7.17)
     - 0.149 (6.22, 6.22)
     - 0.245 (10.20, 10.18)
   * - timing margin
     - 0.417
     - 0.511
     - 0.217
   * - trained thresholds, even and odd (mV)
     - 0.72, -0.61
     - -31.4, -31.4
     - 0.56, 0.56
   * - worst-case eye height at the code's instants (mV)
     - 206
     - 198
     - 164
   * - crosstalk closure of the eye height (%)
     - 14.7
     - 12.5
     - 17.9
   * - duty-cycle error at the trained code (%)
     - 0.12
     - -0.02
     - 0.10
   * - interpolator INL (degrees)
     - 9.09
     - 5.61
     - 13.49
   * - training time of the byte (us, RTL on the model)
     - 7.81
     - 7.81
     - 7.81
   * - CTLE, DFE and interpolator codes
     - 3, 0, 3
     - 3, 1, 8
     - 3, 0, 11
   * - interpolator codes whose DCC had not settled in the clock sweep
     - 0
     - 0
     - 0

The crosstalk closure at ff, now taken at the trained code's instants with the aggressor delays
worst there, is 17.9%, over the specification's stretch figure of 15%. That row is a stretch goal
and gates nothing.

The interpolator INL in this table is measured on the DLL's real phases, from the far-end WCK
through the whole clock path to the slicer pins. The project's own row ``pi_inl_real_phases``
holds it to the specification's 15 degrees at every corner.

The margin scan below is the model's vertical margin at 1e-12 (worse half, centred threshold,
aggressors at their worst phase, less 7.03 x 1 mV rms of noise at the slicer input, the summer output) over the sampling phase at each
corner's chosen settings, with the even and odd sampling instants of the chosen code dotted. It
is a model estimate from the responses of the three model benches of the sign-off run that the
README quotes, drawn
by ``python3 -m sharpread.margin_scan`` (``make margin-scan`` draws it from the responses that
``make model`` leaves under ``build/lane``).

.. image:: margin_scan.png

Wire loads
----------

No block is drawn, so the layout is stood in for by doubling the wire load of every local net
(``wire_cap`` from 0.15 to 0.3 fF). At tt the lane bench runs with doubled loads in sign-off, and
its figures are in the lane results above beside the nominal run. The byte's routing load on each
DLL phase follows ``wire_cap`` too (five times it, beside seven lane inputs), so it doubles with
the rest. The clock bench passed every case, lock from reset, flag low with WCK held and with the
loop pinned at either end, flag falling when WCK stops and lock after a restart, at tt, ss and ff
with doubled loads and at tt with nominal loads (hand runs of ``python3 benches/clock.py`` with the
corner's values, ``wire_cap`` at 0.3 fF for doubled loads, schematic; sign-off runs ss and ff with nominal loads
and ss with doubled loads). At ss with doubled loads the shortest line leads the reference by
25.0 ps against a 15.2 ps early window, and the flag rose 11.4 ns after the release of
``reset_dll``. In a hand run of the lane there (``python3 -m sharpread.lane --corner ss
--wire-cap 3e-16``, schematic) the characterisation stopped, because its 50% clock sweep left 14
codes of the duty-cycle corrector still moving by more than 0.1 point (up to 0.29 point), with a
worst duty error of 0.58%. The lane at ss with doubled loads therefore has no figures yet, and
the design notes (Duty-cycle row on real phases) give the three attempts at the corrector.

Clock path under mismatch
-------------------------

``make clock-mismatch`` runs the characterisation's clock sweep (WCK at 50% from the far-end
drivers through the channel pair, the DLL from reset, then all 32 interpolator codes in one
transient) with every device of the clock receiver, delay line, detector, pump, lock flag,
interpolator, corrector and splitter given its own fixed-seed threshold offset of 12 mV sigma.
Each seed's figures and failures are written to ``doc/clock_mismatch.csv``. The table is from the
run on commit 0c93a60, at tt over seeds 1 to 20 (schematic), before the DLL repair described in the
design notes. The nominal column is the model bench's sweep at tt on commit d3da550.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal devices
     - Worst seed
   * - Tap spacing error, rising and falling edges (ps)
     - not measured in this sweep
     - 12.17 (seed 3)
   * - Interpolator INL over 32 codes (degrees)
     - 3.34
     - 13.05 (seed 17)
   * - Duty-cycle error after correction, worst code (%)
     - 0.17 (code 21)
     - 4.05 (seed 18, code 9)
   * - Seeds whose DLL did not lock before the sweep
     - 0
     - 3 of 20 (seeds 5, 6 and 10)
   * - Seeds with a code still moving at its end
     - 0
     - 5 of 20

These runs predate the integrating corrector. The corrector measured here had a plain preamplifier
behind its latch, so its device offsets were not divided down, and 7 of the 17 seeds that locked exceed the 2% duty-cycle limit. The
seeds that did not lock and those left unsettled count as failures. The mismatch INL is not yet
charged in the model's timing margin.

Crossed corners
---------------

Each block bench was run once at ss at 0 C, at ff at 100 C and 0.665 V, and with resistors and
capacitors 15% against the transistors (``make crossed``, schematic, on the tree of 795fcc7). The
results are in the design notes (section Crossed corners) and every printed figure in
``doc/crossed_corners.csv``. Of 37 cases 33 held their rows. Four did not, and are listed as
pending: at ss with resistors and capacitors low the CTLE offset DAC reaches 199 mV against
285 mV and the boost at the pad's low level is 5.34 dB against 6 dB; at ff, 100 C, 0.665 V the
boost at the pad's high level is 5.75 dB; at ss, 0 C the delay-line range deck fails to start and
the dcc bench leaves 14 codes unsettled (worst duty error 0.37%).

Logic flow
----------

``make flow`` runs the kit's stock OpenROAD flow on the logic with ``flow/config.mk`` and
``flow/constraint.sdc``. The lane clocks are 1.5 GHz, the controller clock 750 MHz, and each lane's
data arrive within the demultiplexer's window after its ``clk_div`` falls at ff and ss (section
Demultiplexer).
In the flow run of commit c69126a (``make flow``, 3 threads) the logic was routed with no
detailed-route violation after four passes. Ports are left unbuffered, every cell has two sites of
padding each side, utilisation is 40%, and global routing is kept off M2 and M3.

.. list-table:: Flow run of c69126a
   :header-rows: 1

   * - Figure
     - Value
   * - instances (no tap or filler cells)
     - 19,339
   * - registers
     - 2,712 (2,119 without reset, 593 with)
   * - cell area
     - 2,684 um2
   * - setup slack, slow and fast library, 5% derate on cells and nets
     - 30.63 ps, 274.46 ps
   * - hold slack, slow and fast library, 5% derate
     - 42.09 ps, 15.63 ps
   * - unconstrained endpoints
     - 0
   * - detailed-route violations
     - 0
   * - run time on 3 threads
     - 19 min 55 s wall (15 min 8 s of it detailed route), 46 min 43 s CPU

The run time was taken with a load average of 5 to 10 on the 8-core machine. Two runs of the same
placement on a busier machine took 23 min 48 s and 39 min 14 s. The flow is not yet a sign-off
bench, so its rows stay open.

Open items
----------

The offset bench (20 fixed seeds, every device its own 12 mV sigma draw, CTLE and both summers and
slicers) calibrated every seed at every corner in the sign-off run that the README quotes: worst residuals of
8.53 mV at tt (seed 18, even), 5.91 mV at ss (seed 13, even) and 9.34 mV at ff (seed 16, odd)
(schematic). The residual grows with the trim's distance from mid code, which the design notes
describe and which is not mended.

The duty-cycle row holds at every corner, 0.49% at worst (ff, 55% WCK, code 21), but the
corrector kept only 0.9 points of range in hand at ff with a 55% WCK in the last range run, and at ss with doubled wire
loads it does not settle at every code within the clock sweep, so the lane there has no figures
(design notes, Duty-cycle row on real phases). The corrector under mismatch missed the 2% limit at
7 of 20 seeds before the integrating corrector, and it has not been rerun since (section Clock
path under mismatch); the dcc bench's mismatch rows are not built. At ff with doubled loads the delay line passes the clock up to
504 ps, three periods, and the lock detector's restart from the shortest line stands in for the
two-period limit. The logic routes and meets timing at both libraries (above), but the flow is not
yet a sign-off bench. No block is drawn on ASAP7, so the flow carries no planted fault. At ff the
trained threshold sits one DAC step from the eye's centre (section Lane results). The CTLE does not
yet stay linear over Vref - 180 mV to Vref + 140 mV at ss: its incremental gain changes by about
20% at both ends of that range (ctle bench), and by up to 32% at ff, 100 C, 0.665 V.

Four faults are planted in sign-off and each was caught in the sign-off run that the README quotes: the seven-zero rule
dropped from the checker (``logic_failures``, 110 failures), the DFE tap polarity swapped
(``dfe_tap_sign``, -1), the interpolator's quadrant bits swapped at the decoder (``pi_inl_slow``,
92.6 degrees), and the interpolator's four-unit and two-unit branches on each other's weight bits
(``pi_inl_real_phases_slow``, the model bench's real-phase INL held at ss alone, 25.91 degrees).
