Design notes
============

Each note records a design failure met while building the lane, with its cause and the fix.
Figures are from schematic simulations in ngspice with the ASAP7 models unless a note says
otherwise.

Slow corner temperature
-----------------------

The slow corner is hot on this kit. Ten ``nmos_lvt``/``pmos_lvt`` inverters of two fins each, with
``wire_cap`` on every node, were simulated at ss and 0.665 V. Eight stages take 34.8 ps at 0 C and
37.9 ps at 100 C for both edges, so the chain is 9% slower hot and the ss corner at 100 C is the
slow one (``python3 -m benches.inverter_temperature``).

Channel
-------

Crosstalk with an open far end
  With 40 ohm ports the first coupling values (inductive 0.065, capacitive 0.05) gave a modest
  far-end crosstalk, but with the open-drain driver the far end is nearly open and the crosstalk
  at the victim doubled. The coupling was lowered to 0.04 and 0.03. One aggressor now gives
  2.9% of the victim's pulse peak at the pad, from the channel model.

Delay of a ladder on a fast edge
  The 50% crossing of a 20 ps edge through the ladder rings about 2.6 ps late, so the test of a
  known line delay uses the low-frequency group delay and the pulse centroid instead.

CTLE
----

Triode at the top of the input range
  With ``slvt`` input devices and current-source tails, the pad-side source followed the gate
  while the drain fell, so the device entered triode and lost 70 to 80% of its gain near Vref +
  140 mV. ``rvt`` devices sit lower and brought the loss to 17 to 22%, but left the tails out of
  saturation at the low end (next note).

Tails out of saturation
  Tails mirrored from ``nbias`` at 20 uA per fin need 0.22 V and had 0.20 V at ss. Local bias at 5
  uA per fin needed 0.13 V, but with ``rvt`` inputs the pad-side tail still had only 75 to 106 mV
  at the pad's low levels at ss (0.425 V, and 0.389 V with the termination 15% high). Its current
  fell 16 to 24% and the boost at setting 3 fell to 6.22 and 5.11 dB against 8.56 dB at Vref.
  The input pair is now ``lvt``, whose lower threshold lifts the sources, and the tails run at
  2.5 uA per fin (76 fins). At Vref - 180 mV at ss the tail has 129 mV against 111 mV of
  saturation voltage and the boost is 6.8 dB (ctle bench).

No room for both ends of the input range
  With ``lvt`` inputs the pad-side device is in triode at Vref + 140 mV and its gain falls 47 to
  56%, while the boost stays at 6.4 dB or more. Saturated tails at Vref - 180 mV and a saturated
  input device at Vref + 140 mV together need an output common mode of about 0.63 V at ss, where
  VDD is 0.665 V. This is not fixed. The pad's own high level is VDD, Vref + 114 mV at ss, and the
  compression of the ones is left to the model.

Offset DAC at the outputs
  A PMOS source into one CTLE output and a sink from the other cannot reach 285 mV at the slicer
  input at ss, because the output common mode plus half the reach must stay below VDD less the
  source's headroom. The DAC injects at the input pair's source nodes instead, about 0.3 V above
  ground, where the PMOS cells have room.

Offset DAC too weak, then too strong
  The first source and sink DAC reached 223 mV at ss. Its ``lvt`` PMOS cells at 4 uA per fin had
  0.22 V of saturation voltage and its ``lvt`` switches dropped 76 mV. The cells now run near
  1 uA per fin behind ``slvt`` switches. The DAC was then sized until the nominal summer outputs
  moved 300 mV at ss, but the nominal summers saturate near 310 to 325 mV at ss, so that took 350
  uA at full scale against 190 uA per tail. The step near value 0, which is the step that matters
  because in use the DAC cancels an offset and leaves the summers near balance, was 18 to 36 mV
  at the slicer input, the vref-side device was driven towards cut-off at the DAC's ends and the
  summer input common mode moved up to 10.7 mV. The reach is now taken as the CTLE output's shift
  times the summers' small-signal gain, and the DAC's bias diode was widened from 33 to 60 fins.
  The step near 0 is 10.7, 15.9 and 21.3 mV at ss, tt and ff, the reach +-307, +-449 and +-587 mV,
  and the common mode moves at most 5.3 mV (ctle bench at each corner). The spread between ss and
  ff follows ``nbias`` and the summers' gain, which both rise at ff.

Boost capacitors switched to ground
  Capacitors switched to ground did not reject high-frequency common mode, so the output common
  mode jumped about 100 mV at every edge. Floating capacitor pairs with ground-referenced
  switches fixed this and halved the switch size.

Operating point
  The first operating point attempt failed from zero with the bias mirrors and the fallback met
  zero pivots on the model's internal nodes. Initial guesses for the bias and switch nodes fix it.

Demultiplexer
-------------

The circuit worked on its first simulation. Its bench first ran 352 bits at a 1 ps step in four
CPU minutes, so it now runs 192 bits at a 2 ps maximum step, which moves edge times by under
0.3 ps.

Lane
----

Simulation cost
  The pulse-response run of four front ends (CTLE, both summers and both slicers each, about 700
  transistors with four routes) took 31 ms per time point with the default sparse solver at a
  1 ps maximum step. KLU cut this by 22%, and a 2 ps maximum step (the solver still shortens it at
  edges) cut it by another 40%, moving the summer waveforms by at most 3 mV during slicer
  kickback. Lane runs use KLU and a 2 ps maximum step.

Operating point of the byte lane
  The operating point of the whole lane with its clock path does not converge, because the
  interpolator restore stage and the duty-cycle corrector are chains of self-biased mid-rail
  stages. Lane runs skip it and power up from initial conditions (``uic``), with the DLL and DCC
  control voltages set where the clock-path run settled and the first 24 bits left out of every
  measurement.

Vref in a cold start
  The first cold lane run at tt gave 50 errors in 306 bits, all in the first 111 bits. The
  divider's 2 pF decoupling capacitor charges through 3.4 kohm, so Vref took tens of ns to reach
  its value and the summer outputs carried a large offset meanwhile. Vref now starts at 0.829 VDD.

Time step
  A 4 ps largest step stalled with a time step too small at 0.7 ns at tt. At ff a 2 ps step
  stalls on the Vref node, at 2.3 ns in a warm-started run with the Gear method and at 44 ns in
  the lane run from reset, after the code change, while a copy of that run without the pause went
  through in 19 CPU minutes. Lane runs use 2 ps, 1 ps at ff (about 35 CPU minutes), and a run that
  stalls is repeated once at half its step.

Clock characterisation at ff
  The clock-edge run of the characterisation stalled at 2 ps at ff during the code sweep, with
  ngspice reporting trouble at ``ph0`` at 28.5 ns, even with ``itl4=100``. In sign-off it was then
  repeated at half the step, so about 19 minutes of the ff lane bench went into the failed run.
  The ff clock run now starts at 1.5 ps (2020 CPU seconds on a loaded machine), and its edges lie
  within 0.33 ps of the 1 ps run. The relative tolerance of that run is 2e-3, as in the lane,
  which moved no edge by more than 0.01 ps at tt, because its time points follow the largest
  step.

Warm start of the DLL
  The lane first ran in two parts: a clock-path run from reset, whose settled DLL and DCC
  control voltages then started the lane run with ``.ic``. At tt this gave no errors, but at ss
  and at tt with doubled wire loads the lane ran unlocked (13 errors in 182 compared bits, 18 in
  179). The phase detector, the charge pump and the delay line power up from 0 V in a cold start,
  so their glitches reach the loop before the first reference edge and pull the control voltage
  about 44 mV off, and nothing masks them because ``reset_dll`` is never asserted. The lane now
  runs as one transient like the hardware: ``reset_dll`` for 2 ns, 120 WCK cycles to lock, the
  interpolator code chosen from the clock edge at that point (the transient pauses, the code's
  register levels change and it resumes), then six cycles for the DCC to follow before the PRBS
  starts. The lane fails when the DLL has not locked at the choice.

Clock receiver at low resistors
  At ss with every resistor 15% low the WCK pads swing only 87 mV and the first stage's gain at
  6 GHz falls with its load resistors, so the squaring stage's 2-fin latch could never be flipped
  and the receiver output stayed at 0 V. The second pair was widened from 24 to 40 fins, which
  holds its common mode within 22 mV over the resistor spread, the squaring inverters were
  balanced at 3 and 3 fins and the latch was cut to 1 fin. The receiver now toggles at every
  corner with resistors 15% low, nominal and 15% high. Its duty cycle moves 1.5 points at most
  (56.5% out for 55% in at ss), which the DLL and the DCC absorb.
  With the narrower latch the clock bench's operating point no longer converged at tt, so that
  bench now starts cold from reset like the lane (locked in 7.0 ns at tt with a 45% input).

Singular-matrix warnings
  The runner first failed any log with a singular-matrix or gmin-stepping warning, but ngspice
  prints these on the way to an operating point that it then finds. Only the outcome counts now:
  a transient that stops short, an operating point that is not found, or an error line.

Eye of the neighbouring bit
  The first eye measurement kept the latency with the tallest opening anywhere within a unit
  interval of the clock edge. At tt it took the previous bit's eye, cut off at the window's edge,
  and gave 0.57 UI against 0.92 UI. The latency is now chosen by the opening at the sampling edge
  itself, and a test with a taller neighbouring eye covers it.

Offset calibration
------------------

Trim bits left floating
  The first offset bench and the DFE loop and summer benches wrote ``{vdd}`` as the node name of
  the trim bits, and ngspice made it a floating node at about 0.44 V, so every trim input sat
  between the rails. The residuals of 8.31, 9.19 and 6.26 mV and the DFE loop figures of the first
  lane were measured that way. The bits are now driven by sources or tied to ``vdd``. The DFE loop
  at tt with the bits driven is 44.2 ps (0 errors in 92 bits).

Calibration state is not data mode
  With ``cal_en`` splitting the tap current, both tap devices conduct, so their mismatch and the
  summer's lower gain move the null away from the data-mode threshold. ``cal_en`` now only opens
  the pad switch and ties the CTLE gate to Vref. Calibration holds the tap one way and then the
  other by setting the other slicer's trim to code 0 and then 63, and sets the midpoint.

Trim range in data mode
  With the tap held each way, the summer outputs with the CTLE at Vref reach -96 to +82 mV over
  20 seeds, mostly from the CTLE and common to both paths, and the slicer adds its own offset. Some
  seeds need about +-160 mV of trim against the slicer's +-120 mV, so 4 or 5 of 20 seeds cannot be
  calibrated at each corner (offset bench, data mode). Three trim DACs with a uniform step were
  tried on a summer and slicer without mismatch (binary search of the flip level to 0.3 mV):

  1. Both trim gates held between 0.55 VDD and VDD with a constant sum, 2 fins, 33 kohm pull-ups:
     3.3 to 3.5 mV a code and +-106 mV at tt and ss. Seeds 4, 7 and 9 ran out of range.
  2. The same with 3 fins and 22 kohm: 4.75 mV a code and +-149 mV. Seed 7 still needed about
     160 mV.
  3. 4 fins and 22 kohm: 6.4 mV a code and +-205 mV, DFE loop 45.3 ps at tt and 60.3 ps at ss.
     The large trim pair at a high gate voltage drains the StrongARM's integrating nodes within
     the clock edge, so the latch's own mismatch decides. Seed 4's flip level moved from 0.8 to
     24.8 mV with the simulator's largest step.

  All three were withdrawn and the rail-to-rail DAC stays, with its uneven step (about 1.5 mV a
  code at mid range and 8 mV at the ends at tt, characterisation run). The CTLE offset DAC now
  takes out the offset common to both paths, so the trims are left near mid range, where the step
  is finest.

Pooled votes and code midpoints
  A DAC searched on the pooled votes of both slicers stops on one slicer's null, because between
  the two nulls each slicer answers the opposite way and the pooled count ties. A midpoint of two
  nulls taken in codes on the uneven trim left 10.46 mV at ff with resistors and capacitors high.
  The DAC is now searched on each slicer's votes with the tap at code 0 and set at the midpoint in
  volts, and each trim is searched once, so no trim midpoint is taken.

Slicer memory on a ramp
  A StrongARM decides about 1 mV lower after a 1 than after a 0. The fine residual ramp of tt seed
  4 followed a quiescent decision of 1 and missed its flip. Every ramp now follows a decision 0
  placed 10 mV below it.

Glitch on a DAC carry
  At ss the offset bench read the DAC table 3.1 mV lower at value -15 than at -16, because on
  that carry the four low bits switch on before the top bit switches off, the output glitched by
  about 45 mV and was still 12 mV off on the third edge. The table is read on the eighth edge
  after each change, and is then monotonic.

Residual follows the trim's distance from mid range
  Calibration runs without tap current, so the summer outputs sit about 10 mV higher in common
  mode than in data mode, and the trim pair, which shares the latch tail with the input pair,
  appears to weigh more there. The residual grows by about 0.3 mV a code away from mid range and
  reached 9.34 mV at ff with a trim at code 11 (offset bench). This is not fixed and was not
  isolated by a run of its own. A pair of sinks of half the tap current each on the summer loads
  while ``cal_en`` is asserted would hold the data-mode common mode in calibration.

Trim step at mid code
  At tt seed 20 the odd slicer's flip moved by -0.03 mV from trim code 33 to 32, so bit 0 does
  almost nothing at mid code there. Not fixed.

First decision after the operating point
  The SR latches leave source stepping in arbitrary states, and the first decision of a run was
  off by up to 3 mV. Each calibration run now starts with one decision that is not counted.

Characterisation
----------------

Calibration level settling
  ``cal_en`` was first asserted at the end of the all-ones stretch of the summer run, which stepped
  the CTLE input by half the swing while its boost networks were still settling (-1.4 to -3.5 mV
  at tt, -10.9 mV at ss). The calibration level now comes from a short run of its own with
  ``cal_en`` asserted from the operating point (0.004 mV at tt).

DCC settling per code
  After a one-code step the duty error jumps by 1 to 3% (8 to 9% at a quadrant step) and settles
  with a time constant of about 2 cycles at tt and 5 at ss. Six cycles a code left 0.3% a cycle
  of drift at tt. The sweep then gave 16 cycles a code and 28 at quadrant steps, and fails when
  the duty error still drifts by more than 0.1% of a period a cycle at the end of a code.

Length of the clock run
  The clock run was the largest part of every model and lane run: 1418 CPU seconds at tt (2 ps,
  60,984 time points) and 1745 at ff (1.5 ps), for 100 lock cycles and 16 or 28 cycles a code.
  Read off those two runs, the DLL came within 1 ps of lock 45 cycles after the WCK launch at tt
  and 35 at ff, its lock flag rose at 9.1 and 7.0 ns, and after a one-code step the clk edge was
  within 0.1 ps of its final place after at most 9 cycles and the duty cycle within 0.1 point
  after at most 11 (a quadrant change: 23). A run with 70 lock cycles and 12 cycles a code (24 at
  quadrant steps) gave edges within 0.05 ps (clk) and 0.18 ps (clkb) of the long run at tt, in
  1251 CPU seconds on a machine running five other simulations. At ss the same plan left the
  duty cycle moving up to 0.08 point between the two measured cycles, near the 0.1 point at which
  the run fails, so the clock run now gives 75 lock cycles and 14 cycles a code (24 at quadrant
  steps), 549 cycles against 644 before. Larger steps did not help: at tt, runs with a 3 ps and a
  4 ps largest step had not ended after 17.6 and 21.1 CPU minutes, against 23.6 for the whole run
  at 2 ps, and were stopped.

Order of the sign-off runs
  Sign-off starts the runs in the order of the rows on 8 slots. In the ``.ci/run`` of commit
  475168c (4747 s in all, the spec check 4257 s, the faults 348 s) the five lane runs and the
  CTLE and three offset runs started first; the lane runs took 41 to 52 minutes, the offset runs
  14 to 21, and the nine dcc runs (3 to 11 minutes each, the three without an input duty running
  both duties for the pending mismatch rows) and the pi run followed on the three free slots. So
  the model runs, whose rows come late in the specification's table, started 34 to 39 minutes in
  and took 29 to 34 minutes, and the model run at ff ended the spec check. A project row on the
  model bench (``pi_inl_real_phases``) was included ahead of the specification's file to start
  them first, but sign-off merges the specification's file first whatever the order of the
  includes, so the order did not change; the row stays as a check of the interpolator on real
  phases. The shorter clock run saved about 4 minutes of the spec check (4521 s before).

Coarse trim ramp
  Halving the coarse trim ramp to 40 cycles (20 mV a cycle) put the coarse flip of trim code 32 at
  -9.5 mV at tt, and the fine ramp about it (40 mV below to 12 mV above) then found the flip at its
  upper end, so the characterisation failed. The coarse ramp is back at 10 mV a cycle, now over
  -0.22 to 0.22 V in 44 cycles, because the thresholds of codes 0 and 63 lie within 152 mV of zero
  at every corner. At ss and ff the thresholds of all nine codes came within 0.08 mV of the 80-cycle
  ramp's, and the coarse run took 113 and 119 CPU seconds against 153 and 165.

DCC control at the end of a code
  In the ss clock run of the sign-off run of dd8c04f the DCC control voltage still moves by up to
  1.75 mV a cycle at the end of a code's 14 cycles, and it settles to levels from 206 to 305 mV
  over the 32 codes, while the duty cycle at the slicer pins moves by under 0.06 point a cycle
  there. At tt and ff it moves by under 0.8 mV a cycle. So the per-code duty error that the
  model takes is that of a loop that has not reached its final level at ss. Halving the DCC's
  filter and loop capacitors, or the interpolator's coupling capacitor, left the 11 cycles after
  which the clk edge stays within 0.1 ps of its last value at ss unchanged, so the slow part does
  not come from those poles. This stands open with the corrector's rebuild.

Length of the sign-off run
  The spec check is bounded by its work as much as by the order of the runs. In the run of
  dd8c04f the five lane runs took about 200 core-minutes, the three model runs 99, the offset runs
  48, the dcc runs 39, and the rest about 13. Eight characterisations (summer, trim and clock runs)
  are 60% of it, and the clock run alone, at 549 cycles of 551 devices bound by the 2 ps largest
  step (41,093 of its 52,056 time points at tt take the full step, and about four Newton
  iterations each), is 40%. The following were changed:

  * the dcc bench loads the slicer clocks with the demultiplexer's two clock inverters in place of
    the whole demultiplexer, as the clock run does. The slicer edges moved by under 0.01 ps at tt
    and the run took 97 CPU seconds against 153;
  * the dcc bench runs at 2 ps at every corner. At ff both duties went through, and the duty error
    at 55% moved from 0.081 to 0.132%;
  * the dcc run without an input duty, which serves only the pending mismatch rows, stops with a
    message instead of running both duties again;
  * the lane and the clock run go at 2 ps at ff (Stall at ff) and the lane sends 284 bits;
  * the coarse trim ramp is shorter (Coarse trim ramp);
  * the unit tests run beside sign-off.

  A 3 ps or 4 ps largest step stalls (time steps of 4e-24 s at 0.38 to 13.3 ns, at different
  nodes, also with ``itl4=50`` and with the Gear method), the interpolator bench stalls at 2 ps at
  ff, and the offset bench at ff stalled in all of 81 runs at 4 ps. Fewer trim codes would
  interpolate the thresholds 6 to 12 mV wrong at the dropped codes, and eight cycles a code in the
  interpolator bench moved its INL at ss from 1.64 to 1.89 degrees. The phase detector (114 of the
  clock run's 551 devices) is the largest part left that a redesign could shrink.

  The ``.ci/run`` of commit bb3b6f1 on a clean clone took 3360 s on 8 cores (spec check 3004 s,
  faults 310 s, against 4657, 4176 and 366 s for dd8c04f). The unit tests ended 1.4 minutes in,
  beside the first runs. The lane runs took 38.4 to 41.3 minutes, the offset runs 15.4 to 20.9,
  each dcc run 1.0 to 1.3 and the pi run 5.7; the model runs started 20.8 to 25.6 minutes in,
  took 23.3 to 25.2 and the one at ff ended the spec check at 50.8 minutes. The ff lane took 41.3
  minutes beside seven other runs: 1693 CPU seconds of characterisation (1295 of them the clock
  run) and about 745 s of lane transient. Run by hand on a clone of the same commit
  (``python3 -m sharpread.lane --corner ff``) beside two to five other simulations, it printed
  the same figures to the last digit in 2061 CPU seconds (34.4 CPU minutes), 1432 of them
  characterisation (1114 the clock run). So the ff lane is just under 35 CPU minutes with the
  machine partly free and about 41 with all eight cores busy.

Clock sweeps over CI's limits
  The ``.ci/run`` of e7339c8 took 62 minutes and 416 CPU minutes, over both limits. Fifteen clock
  sweeps, nine in characterisations and six in the dcc bench, were about half of it. Each ran 508
  cycles of the 732-device clock path at the 2 ps step, 112 of them a lock from reset, and took
  819 to 847 CPU seconds at tt, ss and ff in hand runs beside four to seven other simulations.
  Read off those runs, the fourth tap came within 1 ps of lock by cycle 50 at tt, 40 at ff and 80
  at ss, and the flag rose at 78.6, 69.3 and 97.0 cycles after the WCK launch. The following were
  changed:

  * at tt, ss and ff the sweep starts the DLL at the control voltage that the clock bench locks to
    (0.347, 0.368 and 0.335 V), with the lock detector charged and every node but the channel's
    taken from a 1 ns rest with ``reset_dll`` asserted, as the lane does. The flag rose 35.3 to
    38.0 cycles after the WCK launch at tt, ss and ff, at ss with resistors 15% low and at tt with
    doubled wire loads, and the fourth tap was within 1 ps by cycle 20. At tt the 32 codes' edges
    moved by at most 0.015 ps against the start from reset. The lock stretch is 48 cycles. A
    corner of any other name still starts from reset with 112. The start is chosen by the corner's
    name alone, so the crossed corners of ``make crossed``, which keep their plain corner's name,
    start at that corner's lock voltage (section Crossed corners after the lock start);
  * within 80% of both settling limits the corrector took up to 7 cycles a code and 10 at a
    quadrant step at tt, 8 and 8 at ff, and 12 and 17 at ss, so tt and ff now take 10 and 15 and ss
    keeps 12 and 20. Against the 12-cycle figures, 10 cycles leave the duty cycle within 0.034
    point and the edges within 0.057 ps at tt and ff. The sweep is 373 cycles at tt and ff and 444
    at ss;
  * under sign-off the dcc bench runs its sweep alone. The range run, which forces the control
    voltage on bench phases and serves the corrector's range aim that no row holds, runs only by
    hand;
  * the characterisation runs two ngspice processes at a time, the clock run beside the others in
    turn, which end well before it.

  A 2.5 ps largest step was tried on the sweep and not taken. At ff the sweep and the dcc run at
  45% stalled at 1.59 and 1.25 ns (a time step of 3e-24 s, at ``xpi.mix`` in the sweep), at tt
  and ss it saved 2 to 20% of the CPU time a cycle by figures that moved with the machine's load,
  and it moved the tt edges by 0.21 ps on average. Every hand run that checked the new plans
  settled at every code. With the 48-cycle lock stretch they were the sweep at tt, at tt with
  doubled loads, at ss, at ss with resistors low and at ff, and the dcc bench at 45% at ss and ff
  and at 55% at tt, all at the 2.5 ps step but those at ff, which went on at 2 ps after the stall.
  With a 56-cycle stretch at 2 ps they were the same five sweeps and the dcc bench at 55% at ss and
  ff and at 45% at tt, at tt and ff with 9 cycles a code and 14 at a quadrant step. The sign-off
  run is the check at 2 ps with the plans as they stand.

  The first clean-clone ``.ci/run`` with these changes (commit 51f4994) still took 65.1 minutes and
  440 CPU minutes. Sign-off gives each bench one of the 8 cores, but the lane and model benches ran
  two simulations each and the clock bench three, so up to 14 ngspice processes shared the cores.
  Under that crowding the tt clock sweep of the lane took 1000 CPU seconds for 373 cycles and its
  summer run 425, against 746 for 452 cycles and 210 in hand runs with eight simulations or fewer,
  and the ss sweeps took 1077 to
  1167 against 670 in the planted fault's copy, which ran with the machine nearly idle. Each simulation now first takes one of the
  machine's cores from lock files that every bench shares, so no more simulations run at once
  than there are cores. In the next clean-clone run (commit 7f03321) the five lanes' summer and
  trim runs took cores ahead of the offset benches, whose short runs each wait for a core again,
  and the tt offset bench stood for minutes with six of its 20 seeds done while the lanes' second
  runs held the cores; that run was stopped. A process that holds no core now goes first, so a
  bench's second run takes only a core that no bench's first run is waiting for.

  The clean-clone ``.ci/run`` of commit 6017f7d then took 57 min 56 s and 385.7 CPU minutes, with
  every figure the same as in the run of 51f4994. The characterisations took 1000 to 1170 CPU
  seconds each against 1700 to 1800 before, and the dcc runs 598 to 772 against 703 to 1130. The
  wall time is within 60 minutes and the CPU time is 26 minutes over 360. What is left, read off
  that run: the nine characterisations about 157 CPU minutes (600 to 780 s of clock sweep and about
  400 s of summer, trim and calibration runs each), the six dcc runs 66, the five lane transients
  56 (643 to 716 s each), the three clock bench runs 51 (the two duty runs 266 to 377 s each and the
  pinned run 300 to 343 s), the three offset runs about 36, and the rest about 20. The planted
  faults took 695 s after the spec check's 2748 s, most of it the model bench at ss in the
  interpolator fault's copy. No further cut was made or measured.

Model agreement at ss
  In the sign-off run of bb3b6f1 the model's eye on the ss lane's own pattern is 217.4 mV against
  182.4 mV on transistors (19.2%, against the bar of 20%), where the run of dd8c04f gave 213 and
  183.9 mV (15.8%). The DLL pump and lock flag and the DCC's wire loads changed in between, and the
  trained interpolator code moved from 9 to 8. The model's duty-cycle error at the trained code
  fell from -1.71 to -0.92%. Where the remaining 35 mV comes from has not been traced, so the row
  has little margin left at ss.

Linear superposition
  The summed 24-UI cursors of a pulse exceed the measured all-ones level by 7 mV at CTLE setting 0
  and 25 mV at setting 3 (tt), because the CTLE and summer compress a long run of ones and the
  pulse tail is still -0.3 to -0.65 mV at 24 UI. The model therefore slightly over-predicts long
  runs, which bears on the model agreement row.

Model and logic
---------------

Read centring across a unit-interval boundary
  The eye at tt is open at 14 of the 16 codes of each unit interval. A marginal code at one
  boundary sometimes passed its 256-bit window, so the two open runs joined into one of 31 codes
  whose centre fell on the other boundary, and two lanes of the logic bench centred on a closed
  code. A code now counts as open only when the code one unit interval later is open too, and
  the widest run of the 16 folded codes is centred, in the logic and in the model.

Code glitch at commit
  The lane code outputs fell back to the old register value for one cycle when a step committed
  its codes. The sequencer now holds its codes through the commit cycle.

Long compare chains
  The word-alignment target was a 64-compare chain and the checker count a 32-input increment
  chain, 54 gate levels in all. The target is now found by an 8-cycle scan and the count by an
  adder tree (35 levels).

Slicer parity in the logic bench
  The model numbers its slicer paths from the start of each call, so chunks of the bench stream
  that started on an odd bit calibrated the wrong slicer and every slicer was flagged. Chunks now
  start on an even bit.

First tap in calibration
  The model's first calibration decision saw the tap of an assumed 0 from the other slicer, so
  with the other slicer held at 1 one vote in 32 was wrong. Both slicers now decide on the idle
  level for eight bits before a stream, which sets the first tap.

Ones compressed, model linear
  With the ``lvt`` CTLE the pulse summed over a run of ones at tt is 337 mV against a measured
  all-ones swing of 288 mV. The model added the pulse up linearly, so vertical centring on the
  model set the threshold 20 mV above the transistor eye's centre at ss, and the model missed the
  transistor eye by 21.4% there (sign-off run of 229c428). The model now passes the victim's
  summed pulse through v - k max(v, 0)^2 with k fitted to the measured all-ones level at each
  CTLE setting. The tap acts on the first post-cursor only, so the worst-case levels are taken
  over the bit before with every other cursor at its worst. On the five lane runs' responses and
  codes the model's eye then lies within 0.4 to 5.2% of the transistor eye.

Vertical centring left the DAC on its last trial
  A lane whose vertical search found no error-free range kept the DAC at the last code that the
  search tried, and a logic-bench case that discarded the coarse result still passed because of
  it. The DAC value from before each vertical step is saved and restored on a flag or an empty
  range.

Vertical search from a threshold with errors
  In the case with the eye 30 mV off the calibrated null, every interpolator code has errors at
  the calibrated threshold, so a search for the first errors outwards from it has nowhere to
  start. Each vertical trial counts the ones among the first 254 bits instead (two PRBS7 periods,
  128 ones when clean): fewer ones put the threshold above the signal and more below it, so both
  edge searches are monotonic from any start.

Measurements
------------

PRBS alignment hid late errors
  The alignment kept the offset with the fewest errors among all that kept half the stream, so on
  a repeated PRBS7 an offset of 127 dropped the tail and its errors. A first rewrite over one
  period still picked the fewest errors, and a stuck stream chose a late offset that compared
  only 192 to 198 bits. The offset with the most matching bits is now kept, every bit inside the
  sent stream is counted, and a run under 254 compared bits fails.

Chain matrix at high frequency
  Forming the channel's Y-parameters from its chain matrix failed above the ladder's cutoff,
  because the block C - D B^-1 A cancels to rounding noise where the chain terms reach about
  1e143 (2 THz). That block is now taken from reciprocity as the negative transpose of B^-1.

DFE bench
---------

Functional case at full tap
  With a main cursor of 30 mV and a first post-cursor of 20 mV at the summer input and the tap at
  its full code, the correct tap sign gave 26 and 21 errors at tt, because the full tap (78.6 mV at
  the summer output) exceeds what 50 mV of input gives there (about 72 mV), so each slicer's
  decision held the other's. The case keeps the full code and the 3 to 2 ratio with cursors that
  the full tap cancels (81 and 54 mV). The correct sign then gives no errors in 92 bits and the
  swapped sign 32.

Demultiplexer as the slicer load
  With the whole demultiplexer on the slicer outputs the bench's operating point failed with
  ``noopiter`` and no gmin steps (trouble at ``nbias``), and with gmin stepping the run took 330 CPU
  seconds at tt. Each slicer output now drives the demultiplexer's two first-stage latches and
  each clock a 2-fin inverter taken from the demultiplexer cell. The loop time moved from 39.67 to
  39.69 ps at tt and the run takes 121 CPU seconds.

DLL
---

Charge pump mirrors in triode
  The pump was meant to give 80 uA each way, but at the ss lock point (0.395 V) it gave about
  21.5 uA up and 35.5 uA down. Its sink and source were single 4-fin devices mirrored from
  ``nbias`` at 15 to 20 uA a fin, whose saturation voltage is about 0.22 V at ss, and each sat behind a 2-fin
  switch between the mirror and the loop capacitor, so both mirrors ran in triode and the up
  current fell with the control voltage. The pump now makes its own bias from 2 fins of
  ``nbias`` (40 uA at tt) into a pmos diode and, through a pmos copy, an nmos diode, all near
  1.2 uA a fin. Every mirror is a stack of two equal devices, which halves the current's change
  with the control voltage, the switches sit at the rails so the mirror drains stay on the
  control voltage, and each diode leg carries an always-on copy of its switch. With the up
  switch driven through a 4-fin to 2-fin inverter the detector's short pulses gave up so much
  less charge than down that the line settled 1.5 ps long at tt. The inverter is now skewed the
  other way (2 fins to 4), which leaves 0.33 ps at tt. The currents at each corner's lock point
  (``python3 benches/pump.py``, schematic) are:

  .. list-table::
     :header-rows: 1

     * - Corner
       - Lock point (V)
       - Up (uA)
       - Down (uA)
       - Up against down (%)
       - Least margin above saturation, up and down mirror (mV)
     * - tt
       - 0.352
       - 38.6
       - 39.0
       - -0.9
       - 98, 173
     * - ss
       - 0.397
       - 28.3
       - 29.2
       - -3.2
       - 28, 156
     * - ff
       - 0.336
       - 52.7
       - 52.7
       - -0.1
       - 144, 175

  The margins are the least over 0.316 to 0.417 V, which spans the three lock points. The
  pump bench takes about one CPU second a corner. The DLL
  locks from reset at every corner with it (``python3 benches/clock.py``, schematic):

  .. list-table::
     :header-rows: 1

     * - Figure
       - tt, before
       - tt, after
       - ss, before
       - ss, after
       - ff, before
       - ff, after
     * - Lock flag from reset (ns)
       - 7.02
       - 8.14
       - 6.43
       - 5.31
       - 5.05
       - 6.38
     * - Fourth-tap error (ps)
       - 0.05
       - 0.34
       - 1.21
       - 0.60
       - 0.66
       - 1.41
     * - Tap spacing error, rising and falling (ps)
       - 1.76, 1.37
       - 1.64, 1.26
       - 2.18, 4.93
       - 1.70, 5.43
       - 2.10, 2.35
       - 1.87, 2.17
     * - Control voltage ripple (mV)
       - 0.47
       - 0.39
       - 0.17
       - 0.10
       - 0.95
       - 0.83
     * - Control voltage (V)
       - 0.3518
       - 0.3522
       - 0.3954
       - 0.3968
       - 0.3351
       - 0.3356

  The spacing error and the ripple are lower than before at tt and ff, and on rising edges at
  ss. The ss falling-edge spacing error rose by 0.5 ps: before the repair the line settled 1.2 ps
  long at ss, which happened to offset the delay stages' own falling-edge spread there, and it
  now settles 0.6 ps short. The fourth-tap error at ff rose from 0.66 to 1.41 ps (line short). A
  skew of the up inverter that moved ss long would move tt long too, where 1.5 ps cost 0.4 ps of
  spacing, so the skew was left at the setting above. The lock flag rises 1.1 ns later at tt and
  1.3 ns later at ff, mostly in the slew of the control voltage from reset, and 1.1 ns earlier
  at ss.

Lock flag without WCK
  The flag's settle node was charged by a 100 kohm resistor to ``vdd`` and drained by each
  up/dn mismatch pulse. With no WCK there are no pulses, so the flag rose within 4 ns of reset.
  The resistor (400 kohm) now drains the node to ground, and each reference edge tips a 2 fF
  bucket charged to ``vdd`` onto the 25 fF node, so the flag rises only while reference edges
  arrive with the phase error under roughly 10 ps a cycle, about ten cycles after lock. Its input
  inverter loads ``ref``, and a matching inverter loads ``fb``. The clock bench now also runs
  from reset with both far-end drivers held, and holds them after its measured stretch in the
  locked runs. It took 487, 440 and 403 CPU seconds at tt, ss and ff against 356, 403 and 451
  before, on a shared machine. With the drivers held from reset the flag stayed low at tt, ss
  and ff (under 1 uV at tt). When WCK stopped after lock it fell within 0.32 to 0.49 ns, because
  the last feedback edge leaves ``dn`` asserted and the mismatch path holds the settle node down.
  The resistor alone drains the node with a time constant of about 11 ns. In the clock run of
  the characterisation (``run_clock`` in ``sharpread.characterise``, schematic) the flag rose at
  7.38 ns at ss and 8.34 ns at ff, against the 12.73 ns by which that run needs it, and the DLL
  stayed locked through the interpolator sweep (fourth-tap error 0.58 ps at ss and 1.31 ps at
  ff, 1358 and 1445 CPU seconds).

Delay line too slow with doubled wire loads
  With 2-fin inverters and 4-fin starving devices the wire loads were about a third of each
  node's capacitance, so doubling them lengthened the shortest line at ss from 125.9 to
  163.8 ps, 3 ps under one period, and the DLL at ss with doubled loads never locked. The stage
  keeps its four inverters starved on both sides, now with 4-fin inverters and 6-fin starving
  devices, so the devices outweigh the wire loads. 8-fin starving devices gave 119 ps at ss with
  doubled loads but moved the ff lock point down to about 0.31 V, close to threshold, so 6 fins
  were kept. The range bench (``python3 benches/dll_range.py``, schematic) now sweeps down to
  0 V and reports the corner's wire loads and doubled ones, in about 2 to 3 CPU minutes a
  corner:

  .. list-table::
     :header-rows: 1

     * - Figure
       - tt
       - ss
       - ff
       - tt, loads x2
       - ss, loads x2
       - ff, loads x2
     * - Shortest, control at vdd (ps)
       - 84.94
       - 112.04
       - 69.65
       - 99.80
       - 133.41
       - 80.44
     * - Longest that passes the clock (ps)
       - 318.27
       - 299.85
       - 304.08
       - 308.10
       - 309.02
       - 504.08
     * - Control of the longest (V)
       - 0.290
       - 0.290
       - 0.290
       - 0.300
       - 0.300
       - 0.290
     * - Control at one period (V)
       - 0.340
       - 0.359
       - 0.331
       - 0.359
       - 0.406
       - 0.342
     * - Slope at one period (ps/mV)
       - 1.25
       - 1.04
       - 2.02
       - 1.41
       - 0.36
       - 1.36

  The line passes the clock down to 0.29 V (0.30 V at tt and ss with doubled loads), and just
  above that point its delay climbs steeply. At ff with doubled loads it passed 504 ps there,
  three periods, so the line alone does not keep under two periods everywhere, and the restart
  below is what keeps the loop from a false lock after WCK stops. The ff lock point (0.331 V)
  is about 40 mV above the control at which the line stops passing, no higher than before
  (0.336 V).

  The loop sees the line between the reference and feedback buffers, and ``line0`` carries the
  receiver's edge and three loads. In the clock bench at ss with doubled loads the feedback led
  the next reference edge by 25.0 ps with the control pinned at vdd, so the loop's shortest
  line is about 141.7 ps there, against the range bench's figure for the four stages alone.

Restart after WCK stops
  When WCK stops, the last feedback edge leaves ``dn`` asserted and the pump runs the control
  voltage to 0 V. A line whose delay passes two periods near the bottom of its range could then
  lock to two or three periods when WCK returns. The lock detector's activity node now also
  holds the loop in reset (``dll_reset`` in ``rx_clock``) while no reference edges arrive, so
  the pump holds the control voltage at vdd, the detector's mask is set again and a restart is a
  cold start from the shortest line. The node falls through its inverter 1.6 to 3.6 ns after the
  last edge and recovers about 1.5 ns after the first.

Phase detector blind window
  The detector was built from six-NAND flops cleared through an AOI gate. It is now two
  single-phase halves (a precharged node ``x`` and an evaluating node ``setb`` a side) reset by
  one NOR gate, so the path from the later edge to the end of the reset is three gates long.
  The first try, with 3-fin devices on that path, left a blind window of 49.3 ps at ss with
  doubled loads, so they are now 4 fins. The detector bench (``python3 benches/pfd.py``,
  schematic) drives both inputs through tap buffers into the detector and pump, holds the
  control node at 0.55 vdd, and measures the window at +-20 ps, the gain across +-10 ps, the
  dead zone at 1 and 2 ps, and the offset at which the pump's charge per cycle is nil. It takes
  about 2 CPU minutes a corner.

  .. list-table::
     :header-rows: 1

     * - Figure
       - tt
       - ss
       - ff
       - tt, loads x2
       - ss, loads x2
       - ff, loads x2
     * - Blind window (ps)
       - 24.97
       - 32.80
       - 20.24
       - 31.88
       - 42.50
       - 25.21
     * - Dead zone (ps)
       - 0
       - 0
       - 0
       - 0
       - 0
       - 0
     * - Gain (fC/ps)
       - 0.04
       - 0.03
       - 0.059
       - 0.05
       - 0.04
       - 0.064
     * - Offset, feedback after reference (ps)
       - 0.59
       - 0.72
       - 0.70
       - 1.18
       - 1.78
       - 1.12

  The shorter reset pulses upset the pump's balance. With the up inverter skewed 2 fins to 4 the
  loop settled 4.8 ps short at tt, in both the clock bench and the detector bench, and with 1 to
  8 it settled 9 ps short, so the skew is now 4 fins to 2.

Lock flag as a window detector
  The lock flag was a charge bucket drained by the up/dn mismatch pulses, so it followed the
  detector's pulse widths rather than the phase and had no hysteresis. It is now a window
  detector. The reference samples the feedback through matched two-inverter delays, early
  (reference short, feedback long) and late (reference long, feedback short). A 6-bit ripple
  counter of rising-edge flops with clear counts the reference edges whose sample disagrees with
  the flag and is cleared by any edge that agrees. Its top bit sets after 32 such edges in a row
  and toggles the flag, and because a clear only lowers that bit, a clear never toggles the flag.
  The activity node clears the flag and the counter when WCK stops. The long delays were first
  loaded by 1.6 fF, which gave an early side of only 4.6 ps at ff and 13.0 ps at ss with
  doubled loads, because a capacitor that scales with ``cap_scale`` spreads 2.4 times between
  those corners. A 20-fin inverter as load spreads less. The window figures are from the
  locked runs of the clock bench. The reference path is about 2 ps slower than the feedback
  path, because ``ref`` and ``fb`` come from buffers driven by edges of different shape, so the
  window sits about 2 ps late.

  The narrower side must hold the loop's rest error and dead zone, the jitter over 32 edges and
  the samplers' own mismatch, so the project row asks 8 ps. At the short end the feedback leads
  the reference, and only the early side counts there.

Loop capacitor and lock time
  With the new flag the DLL at ss took 20.4 ns from reset to lock, because with 300 fF the pump
  slewed the control voltage at under 30 mV/ns over the flat top of the line's curve, and the
  flag adds 32 edges once the loop has settled. The loop capacitor is now 150 fF. The clock
  bench starts from reset at both input duties, stops WCK for 8 ns and starts it again, and
  also runs with WCK held and with the control pinned at vdd and then at 0 V through 100 ohm:

  .. list-table::
     :header-rows: 1

     * - Figure (worse of the two duties)
       - tt
       - ss
       - ff
       - ss, loads x2
     * - Lock flag from reset (ns)
       - 11.62
       - 14.71
       - 10.06
       - 11.82
     * - Lock flag after the restart (ns)
       - 11.45
       - 14.03
       - 10.23
       - 10.99
     * - Flag fall after the last WCK edge (ns)
       - 2.56
       - 3.45
       - 1.61
       - 3.62
     * - Flag with WCK held, pinned at vdd, pinned at 0 V
       - low
       - low
       - low
       - low
     * - Fourth-tap error (ps)
       - 0.46
       - 0.60
       - 0.43
       - 1.81
     * - Tap spacing error, rising and falling (ps)
       - 2.97, 4.08
       - 2.97, 1.39
       - 3.51, 5.63
       - 4.27, 2.24
     * - Lock window, early and late side (ps)
       - -13.10, 17.98
       - -15.26, 21.53
       - -11.38, 15.48
       - -15.20, 20.64
     * - Feedback lead at the short end (ps)
       - 79.56
       - 52.19
       - 95.25
       - 25.02
     * - Control voltage (V), ripple (mV)
       - 0.3467, 1.12
       - 0.3676, 0.91
       - 0.3351, 1.60
       - 0.4299, 1.11
     * - Supply current of the clock path (uA)
       - 1640
       - 1341
       - 2066
       - 1436
     * - CPU seconds of the bench, user and system
       - 744
       - 869
       - 926
       - 806

  The bench runs its four transients on three workers. The supply current at tt rose from 1559 to
  1640 uA, about 5 fJ a bit at 12 Gb/s. The tap spacing error rose from 1.64 and 1.26 ps at tt
  and 1.87 and 2.17 ps at ff, and the interpolator's INL with it (below). The pump bench's lock
  points are now the control voltages above. Over 0.315 to 0.450 V, which reaches the lock point
  at ss with doubled loads, the pump's up mirror at ss was 5 mV short of saturation at the top.

  The characterisation's clock sweep now starts 120 cycles after the WCK launch (``LOCK_CYCLES``,
  75 before), because the flag rose 12.8 ns after the release of reset_dll at ss with doubled
  loads. ``run_clock`` alone at each corner (schematic) gave:

  .. list-table::
     :header-rows: 1

     * - Figure
       - tt
       - ss
       - ff
       - ss, loads x2
     * - Control voltage in the sweep (V)
       - 0.3468
       - 0.3676
       - 0.3351
       - 0.4298
     * - Fourth-tap error before the sweep, at its end (ps)
       - 0.38, 0.38
       - 0.56, 0.56
       - 0.42, 0.42
       - 1.69, 1.82
     * - Codes, unsettled codes
       - 32, none
       - 32, none
       - 32, none
       - 32, none
     * - INL of the clk edges (degrees)
       - 7.25
       - 4.50
       - 10.53
       - 3.40
     * - Worst duty error after the corrector (%)
       - 0.19
       - 2.02
       - 0.10
       - 2.91
     * - CPU seconds of the run
       - 1128
       - 901
       - 1171
       - 838

  The runs at tt, ss and ff were made with the long lock delays still loaded by 1.6 fF, which
  changes only the flag's window, and the run at ss with doubled loads with the final circuits.
  The INL of the clk edges at tt was 3.34 degrees before (the committed tt responses), and the
  difference is mostly one sinusoid over the 32 codes, the mark of uneven tap spacing rather than
  of the interpolator. A likely cause is that ``line0`` comes from the receiver's buffer while
  the other taps come from starved stages, so the ph0 buffer sees a different edge.

Tap spacing and the line's loads
  Three rebuilt lines were tried and none was taken into the tree. The rising-edge tap errors
  below are each tap's offset from its quarter period against ph0, after 100 cycles from reset
  at 50% duty (schematic, the clock bench's deck with a changed ``rx_clock``, one run each on
  commit 88f72b6). ph0 leads the other taps by about 3 ps, and a second part of the error grows
  stage by stage because ``line4`` carries two buffer inputs while ``line1`` to ``line3`` each
  carry a stage input and a buffer.

  .. list-table::
     :header-rows: 1

     * - Line
       - tt (ps)
       - ss (ps)
       - ff (ps)
     * - As built
       - 2.95, 2.99, 2.84
       - 1.97, 2.43, 2.83
       - 3.42, 3.36, 3.21
     * - Starved stage ahead of ``line0``
       - 0.32, 1.20, 1.96
       - 0.73, 1.83, 2.82
       - 0.39, 1.37, 2.18
     * - Stage ahead of ``line0``, every line node with a stage input, a tap buffer and a
         detector buffer of one-fin input
       - 0.03, 0.19, 0.23
       - 0.36, 0.80, 1.20
       - 0.03, 0.32, 0.32

  The last line removes nearly all of the spacing error, but the extra two fins on every line
  node lengthen the shortest line at ss with doubled loads from 133.4 to 137.6 ps
  (``benches/dll_range.py --corner ss``), and the clock bench there then found the lock flag high
  with the control pinned at either end: the feedback led the next reference edge by 20.8 ps,
  inside the 22.6 ps window, and the longest line (319 ps) came within the window of two periods.
  The line loads stay as built until the window has more room at the short end, and the INL
  stays within its 15 degree limit.
Lane start with the window lock detector
  The lane run starts the DLL at its settled control voltage after a short rest with
  ``reset_dll`` asserted. With the window lock detector the rest also discharged the activity node,
  so at the start of the run the node held the loop in reset, the pump drove the control voltage
  to vdd and the DLL relocked from its shortest delay over about 12 ns. At tt and ff the corrector
  recovered in time, but the three ss runs failed with the DCC control voltage 6.8 to 19.4 mV off
  its final level inside the compared window. The lane now starts the activity node charged, as a
  running WCK keeps it, and the ss and ss low-resistor runs passed (0 errors in 272 bits each, DCC
  control within 2.6 and 3.1 mV, schematic, hand runs on commit f51f048).


Lock detector cost
  A transient costs about its device count times its time points, and the lock detector's 351
  devices, 288 of them in nine static flops, made it the largest block in the characterisation's
  clock sweep. The counter bits are now single-phase toggle flops with a clear
  (``dll_lock_toggle``, 11 devices), each clocked by the rise of the previous bit's ``qb``. Bit 5,
  whose input is held high, keeps only the precharged node and the output stage
  (``dll_lock_set``, 6 devices) and drives the flag's clock through an inverter. A clear holds the
  precharged node ``y`` low and so ``qb`` high, so a clear can only lower bit 5 and never clocks
  the flag. The samplers are the static flop without its unused clear (26 devices). The
  flag keeps the static flop with clear, because it must hold its state for as long as the loop
  stays locked, with the counter cleared and no edge at its clock. The detector now has 208
  devices. The window delays, which are the detector's only load on ``ref`` and ``fb``, the
  activity node and the node names that the lane's initial conditions use are unchanged, so the
  phase detector's dead zone and blind window (whose bench has no lock detector) are too.

  The dynamic nodes hold state only while the counter runs, that is, for at most 32 reference
  edges, or until the activity node clears the counter after WCK stops. The longest hold is in
  bit 5. Its ``y`` floats low from the release of a clear until bit 4 first falls 16 edges later,
  while bit 4's ``qb`` keeps the output stage's clocked device on, and its ``qb`` then floats high
  for 16 more. In the first version the clear pmos sat between the precharge pmos and ``y``, and
  the charge stored between them reached ``y`` when a clear was released, which lifted it to
  174 mV at ss. The clear device now sits at the supply. The precharge pmos and the clocked nmos of
  the output stage are rvt, so that the floating nodes leak toward their held levels. The
  detector alone, driven through two tap buffers by sources with 20 ps edges and the feedback
  stepped in and out of the window (hand runs, schematic), then kept bit 5's ``y`` under 12 mV
  and its ``qb`` within 14 mV of vdd at ss with a 500 ps reference period, which triples every
  hold time, and under 6 mV and within 13 mV of vdd at ff at 6 GHz. At tt and 6 GHz it changed
  the flag on the 34th reference edge after the first one that disagreed, as the old detector
  did, and both raised it on the 44th edge after an 8 ns stop, while the activity node
  recovered.

  The clock bench (``python3 benches/clock.py --corner tt``, ``ss`` and ``ff``, and ``signoff
  sim signoff/sharpread.toml clock --corner ss --at wire_cap=3e-16``) and the sweep
  (``run_clock`` in ``sharpread.characterise`` alone, at tt) gave, before and after (schematic):

  .. list-table::
     :header-rows: 1

     * - Figure
       - tt
       - ss
       - ff
       - ss, loads x2
     * - Lock flag from reset, before and after (ns)
       - 11.62, 11.55
       - 14.71, 14.62
       - 10.06, 10.01
       - 11.82, 11.37
     * - Flag fall after the last WCK edge, before and after (ns)
       - 2.56, 2.54
       - 3.45, 3.43
       - 1.61, 1.58
       - 3.62, 3.61
     * - Lock window, early and late side, after (ps)
       - -13.00, 17.89
       - -15.15, 21.45
       - -11.31, 15.41
       - -15.15, 20.68
     * - Clock bench CPU seconds, user and system, before and after
       - 833, 567
       - 814, 602
       - 860, 671
       - 778, 668
     * - Sweep CPU seconds, before and after
       - 837, 723
       - not run
       - not run
       - not run

  Every row of ``signoff/parts/clock.toml`` passed at ss, at ff and at ss with doubled loads, and
  the window's sides moved by at most 0.11 ps from before. The sweep's two tt figures both start it 120 cycles after the WCK launch. Its flag then rose
  11.54 ns after the release of ``reset_dll`` before and 11.47 ns after, and the fourth-tap error
  before the sweep was 0.38 ps in both. The bench's figures before are from commit 88f72b6 on the
  same shared machine, where the CPU time of a run moves by a few percent from one run to the
  next.

  ``LOCK_CYCLES`` is now 112. The latest flag rise is at ss (14.62 ns after the release in the
  bench, 14.55 ns in the sweep), and the sweep checks the flag 2.3 ns (14 cycles) after the bench's
  figure. With it ``run_clock`` passed at tt, ss and ff, with every code settled and a fourth-tap
  error before the sweep of 0.38, 0.55 and 0.42 ps, in 722, 697 and 728 CPU seconds.

Duty-cycle row on real phases
  The row takes the worst of all 32 codes on the DLL's phases from a 45% and a 55% WCK, while the
  dcc bench measured one code on bench phases, so the bench's figure no longer stands for the row.
  A first attempt at both parts was made and not taken into the tree. Its bench stepped the 32
  codes in one transient from DLL reset on the WCK of the row's duty, with 62 lock cycles, 10
  cycles a code (14 at a quadrant step) and the sweep's settling test per code. Its corrector had
  a skewed stage with a weak branch beside the controlled one, a two-stage preamplifier of
  one-fin units (16 and 8 a side, gain 20 to 40) and a degenerated transconductor into 350 fF.
  It kept its range at every corner (2.9 to 13.6 points to spare) and read 0.29 and 0.69% at tt
  (45 and 55%), 0.58 and 2.00% at ff, and 1.38 and 2.54% at ss (schematic, one hand run each). It
  did not settle at 17 and 23 codes at ss and at 5 and 8 codes at 55% at tt and ff, because the
  loop rings: the control voltage waits 2 to 4 cycles after a code step, and near its operating
  point the skewed stage is about twice as steep at ss as at tt (230 against 110 points a volt).
  Its detector balance was 0.8 to 14 mV, mostly filter lag on codes still moving. Both duties
  took 950 to 1050 CPU seconds a corner. A corrector for the row needs less delay in the
  detector path or a skewed stage whose slope moves less with the corner, and a bench cheap
  enough to sit beside the clock bench in CI's CPU time.

  The second attempt, now in the tree, kept the skewed stage and the latch and rebuilt the path
  behind them. The loop was measured first, on bench phases at code 0 with the control voltage
  forced (the dcc bench's range run, schematic). Near its operating point the skewed stage moves
  114 points a volt at tt (0.35 to 0.40 V) and 82 just above, 220 to 225 at ss (0.30 to 0.40 V),
  and after a step of the control voltage it takes 2 to 3 cycles to settle at ss, because the weak
  pull-down does not finish its edge within the half period (under one cycle at tt). The first
  attempt's transconductor carried about 9 uA into 350 fF, so it slewed 4 mV a cycle against the
  27 mV that a one-code step needs, which is the control voltage's wait of 2 to 4 cycles.

  A single 106 ps filter section, a preamplifier of gain 7 and an undegenerated transconductor
  into 150 fF were tried next and left +2.6% at tt and +1.7% at ss at every code (bench phases,
  45%, hand runs). The clock ripple behind one filter section drives the transconductor to its
  current limits, which were +17 and -33 uA at 0.35 V, so its mean output is not zero at a 50%
  latch duty. The integration therefore comes first: each latch output charges 700 fF through a
  divider that passes two thirds of its swing (26.7k), so the preamplifier and the transconductor
  work on a signal with well under a millivolt of ripple. Behind the integrator the loop has the
  preamplifier's output pole and the control node (about 50 ps each, 30k and about 160k against
  1.5 and 0.6 fF) and the skewed stage's memory at ss. From dc operating points of the
  preamplifier and transconductor (schematic, hand runs) the gain from the filters' difference to
  ``dcc_ctrl`` is 91 at tt, 58 at ss and 97 at ff (preamplifier 7.2, 5.1 and 7.8, output
  resistance 164k, 213k and 123k). The lower gain at ss offsets the steeper skewed stage, so the
  loop gain is about 93 at tt and 113 at ss, and with 22.7 ns (tt) and 30 ns (ss) of integrator
  time constant the crossover is 4.1e9 and 3.8e9 rad/s. With no zero the loop rang at tt and ss
  and settled within 5 cycles at ff (450 fF). A 250 ohm zero in series with each integrating
  capacitor adds the phase that the skewed stage's memory takes, and 150 fF across it shunts the
  clock ripple that the resistor passes. A 750 ohm zero overcorrected each cycle, and the loop then
  toggled at half the clock rate. The interpolator's self-bias resistor is 10k (30k before), a time
  constant near one cycle, and the pi bench gives 32 codes and 2.77 degrees INL at ss (``python3
  benches/pi.py --corner ss``, schematic). The corrector has 88 devices against 57 before, the 31 more
  being the preamplifier's one-fin units that divide its offset down. Its preamplifier and
  transconductor tails draw about 37 uA at tt (dc operating point), about 26 uW.

  The figures below are from the dcc bench on the tree with this corrector (``SIGNOFF_CLOCK_DUTY``
  at 0.45 and 0.55, ``python3 benches/dcc.py`` with the corner's values, schematic, one hand run
  each), with the characterisation's cycle counts: 112 lock cycles, 12 cycles a code and 20 at a
  quadrant step. Each run is one transient from DLL reset through all 32 codes on the WCK of its
  duty through the channel pair and the clock receiver.

  .. list-table::
     :header-rows: 1

     * - Figure
       - tt 45%
       - tt 55%
       - ss 45%
       - ss 55%
       - ff 45%
       - ff 55%
     * - Worst duty error (%), code
       - +0.135, 16
       - +0.182, 7
       - -0.170, 15
       - -0.244, 10
       - +0.175, 12
       - +0.417, 21
     * - Unsettled codes
       - 0
       - 0
       - 0
       - 0
       - 0
       - 0
     * - Detector balance, worst code (mV)
       - 0.88
       - 0.66
       - 1.43
       - 1.43
       - 0.73
       - 2.02
     * - Range spare, worst code and side (points)
       - 6.7
       - 4.1
       - 20.9
       - 17.0
       - 2.3
       - 0.9
     * - Transconductor headroom (mV)
       - 248
       - 208
       - 291
       - 272
       - 214
       - 159
     * - CPU seconds, sweep and range run
       - 820 and 60
       - 800 and 63
       - 576 and 50
       - 596 and 48
       - 638 and 52
       - 644 and 51

  The duty-cycle row holds at every corner and both duties, 0.42% at worst against 2%. Two of the
  corrector's own aims are missed. At ff with a 55% WCK the control voltage settles at 0.47 to
  0.55 V, and the skewed stage flattens there (2.2 points between 0.50 and 0.60 V on bench phases),
  so the corrector keeps 0.9 points in hand towards an earlier falling edge at codes 22 and 23 against the
  2 points aimed at; at code 0 the real phases need 3.3 points more correction than the bench
  phases.
  The detector balance is the filters' difference less what the duty error at the pins explains.
  With the integration first it reads the detector's own imbalance only on a code that has
  settled, where it is 0.0 to 0.6 mV; on a code still moving after a step (ss codes 4, 9 and 24,
  ff codes 5, 13 and 21) it also holds the remaining error, which is why it reaches 1.4 and
  2.0 mV there against the 1 mV aimed at.

  At ss with doubled wire loads the corrector does not settle. The lane bench there
  (``python3 -m sharpread.lane --corner ss --wire-cap 3e-16``, schematic) stopped after its
  characterisation because the 50% clock sweep left 14 codes moving by more than 0.1 point, up to
  0.29 point at code 14, with a worst duty error of 0.58%.

  A third attempt aimed at both misses: four fins instead of three in the controlled branch, to
  reach the ff correction at a lower control voltage, and a lower loop crossover for the doubled
  loads, from larger integrating capacitors. The dcc bench's sweep ran at ss with doubled loads
  (hand runs of the sweep alone, schematic); range runs at ff with four fins, read against the second
  attempt's control voltages, gave an estimate of 2.4 points to spare at 55%.

  .. list-table::
     :header-rows: 1

     * - Controlled branch, integrating capacitor, zero resistor
       - ss x2, 45%: worst duty error (%), largest drift (points), unsettled codes
       - ss x2, 55%
     * - 4 fins, 1000 fF, 250 ohm
       - 0.30, 0.21, 11
       - a clkb edge missing at code 8
     * - 4 fins, 1000 fF, 175 ohm
       - 0.28, 0.084, 0
       - a clkb edge missing at code 4
     * - 4 fins, 1000 fF, 120 ohm
       - 0.23, 0.029, 0
       - a clkb edge missing at code 2
     * - 4 fins, 1400 fF, 250 ohm
       - 0.49, 0.22, 15
       - a clkb edge missing at code 8
     * - 4 fins, 1400 fF, 125 ohm
       - 0.38, 0.070, 0
       - 1.72, 1.25, 19
     * - 3 fins, 1000 fF, 250 ohm
       - 0.25, 0.15, 5
       - 4.15, 5.35, 29
     * - 3 fins, 1000 fF, 175 ohm
       - 0.27, 0.071, 0
       - 5.42, 8.78, 22
     * - 3 fins, 1000 fF, 120 ohm
       - 0.20, 0.053, 0
       - a clkb edge missing at code 2

  With a 55% WCK the control voltage at ss with doubled loads sits at 0.27 to 0.32 V and moves
  up to 22 mV from one code to the next, on the steepest part of the skewed stage (170 to 280
  points a volt with four fins), while with a 45% WCK it stays within 0.313 to 0.326 V. The loop
  gain there is highest where the steps are largest, and the loop swings until the corrected
  clock loses an edge. None of the variants was taken. The corrector needs a skewed stage whose
  slope moves less with the corner and the control voltage, so that the ff range and the ss loop
  gain stop pulling against each other; the tree keeps the second attempt.

Wire loads
----------

DLL at ss with doubled wire loads
  The characterisation at ss with every wire load doubled (``--wire-cap 3e-16``) failed before the
  interpolator sweep, because the DLL's lock flag never rose. The delay line was 162.8 ps at its
  shortest with doubled loads, 4 ps under one period before the lane's phase loads were added.
  The line's larger devices (see DLL) fixed it, and the DLL now locks there in the clock bench
  and in the characterisation's clock sweep. The lane has not yet been run at ss with doubled
  loads.

Crossed corners
---------------

Each block's shortest bench was run once outside sign-off (``make crossed``, which writes
``doc/crossed_corners.csv`` with every printed figure) at four crossed corners: ss devices at 0 C
and 0.665 V, ff devices at 100 C and 0.665 V, ss devices with resistors and capacitors 15% low,
and ff devices with resistors and capacitors 15% high (the last two at their own corner's
temperature and supply). The clock receiver also ran at ss, 0 C, 0.665 V with resistors 15% low.
The offset bench ran seeds 1 to 5 of its 20. All figures are schematic.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Bench and figure
     - ss, 0 C
     - ff, 100 C, 0.665 V
     - ss, R and C -15%
     - ff, R and C +15%
   * - ``clock``: DLL locked, lock time (ns)
     - yes, 7.28
     - yes, 7.09
     - yes, 6.83
     - yes, 8.56
   * - ``clock``: lock flag low with WCK held, falls when WCK stops (ns)
     - yes, 0.47
     - yes, 0.35
     - yes, 0.43
     - yes, 0.35
   * - ``ctle``: boost at 6 GHz, setting 3 (dB)
     - 9.41
     - 7.91
     - 6.87
     - 11.08
   * - ``dll_range``: shortest line (ps)
     - 114
     - 93
     - 125
     - 76
   * - ``dfe``: loop (ps), errors in 92 bits, tap sign
     - 47.3, 0, cancels
     - 39.5, 0, cancels
     - 51.8, 0, cancels
     - 33.9, 0, cancels
   * - ``demux``: errors
     - 0 in 168
     - 0 in 176
     - 0 in 168
     - 0 in 176
   * - ``pi``: codes, INL (degrees)
     - 32, 3.25
     - 32, 3.39
     - 32, 1.92
     - 32, 2.77
   * - ``dcc``: duty error, worse of 45% and 55% input (%)
     - 0.03
     - 0.43
     - 1.44
     - 0.13
   * - ``offset``: residual (mV), seeds calibrated of 5
     - 8.82, 5
     - 3.72, 5
     - 2.92, 5
     - **10.46**, 4
   * - ``channel``: loss at 6 GHz (dB)
     - 9.25
     - 9.25
     - 9.25
     - 9.25

The table is from ``make crossed`` on commit 2e0ecf0, after the DLL pump, the lock flag, the DCC's
wire loads and the dcc bench's load changed, and replaces the pass before them. The clock receiver
at ss, 0 C with resistors 15% low locked in 6.87 ns. The one failure is the
slicer offset at ff with resistors and capacitors high, where seed 1's odd slicer is left at
10.46 mV and seed 4 cannot be calibrated. The two nulls found with the tap held each way lie 21
to 23 codes apart there (codes 18 and 39, 16 and 39), and the trim step is uneven across that
range, so the midpoint in codes probably misses the midpoint in voltage; no run has separated this
cause yet. It belongs with the trim range and step problem of the slicer offset, which is not
mended. The CTLE's gain compression reaches 32% at ff, 100 C, 0.665 V, which no row
holds. An earlier pass ran the two cold cases at 0.70 V, where the offset bench also failed at
ss, 0 C (10.93 mV), and the table above replaces it.

After the CTLE offset DAC and the new calibration, the offset and ctle cases were run again
(``python3 benches/crossed.py --only offset`` and ``--only ctle``, schematic), while the other
benches were not. The whole ``make crossed`` was repeated later (below), and the two tables here
are kept as the record of those earlier runs.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Bench and figure
     - ss, 0 C
     - ff, 100 C, 0.665 V
     - ss, R and C -15%
     - ff, R and C +15%
   * - ``offset``: residual (mV), seeds calibrated of 5, largest DAC value
     - 4.05, 5, 4
     - 5.09, 5, 3
     - 2.33, 5, 4
     - 7.55, 5, 3
   * - ``ctle``: boost at Vref, at Vref - 180 mV, at Vref + 140 mV (dB)
     - 9.90, 7.40, 8.32
     - 8.14, 6.54, **5.75**
     - 7.45, **5.34**, 6.22
     - 11.15, 10.00, 7.00
   * - ``ctle``: offset DAC reach at the slicer input (mV)
     - 359
     - 377
     - **199**
     - 820

The offset case at ff with resistors and capacitors high now calibrates every seed. Three CTLE
figures miss rows of the project's own and are listed as pending. At ss with resistors and
capacitors low the summers' gain falls with their load resistors while the DAC follows ``nbias``,
so its reach at the slicer input falls to 199 mV, and the pad-side tail is 1.3 mV above
saturation at the low level. At ff, 100 C, 0.665 V the pad-side input device is in triode at the
high level. A DAC whose current follows the summers' gain would mend the first.

Crossed corners after the lock start
  The whole ``make crossed`` was run again (``python3 benches/crossed.py --slots 4``, schematic)
  on the tree of 795fcc7, after the clock sweeps began to start the DLL at its lock point. Its
  ``ctle`` and ``offset`` cases were run a second time on a trial CTLE (below) and a third time
  on the CTLE as it is, and ``doc/crossed_corners.csv`` holds that last run. Of 37 cases 33
  passed:

  - ``ctle`` at ss with resistors and capacitors 15% low: the offset DAC reaches 199 mV at the
    slicer input against 285 mV, and the boost at the pad's low level is 5.34 dB against 6 dB.
    For the reach, the summers' gain about value 0 is 1.0 there against 1.25 at ss and the
    CTLE's load 26% lower, while the DAC current, mirrored from ``nbias`` through a resistor and
    a diode, grows less than the load falls, so the reach goes about as R^1.4. A reference whose
    current goes as 1/R^2 (a beta multiplier) would cancel most of it, but by estimate its
    current moves about 24% a sigma under the specification's 12 mV device offsets, so it was
    not tried. Listed.
  - ``ctle`` at ff, 100 C, 0.665 V: the boost at the pad's high level is 5.75 dB against 6 dB.
    Listed.
  - ``dll_range`` at ss, 0 C: the range deck's transient operating point fails (timestep too
    small after gmin and source stepping), so neither end of the line is measured. It passed on
    2e0ecf0; the cause is not found. Listed.
  - ``dcc`` at ss, 0 C: 14 codes still drift by more than 0.1 point at the end of their stretch
    (worst duty error 0.37%, within the 2% limit), so the bench stops. A crossed corner keeps
    its plain corner's name, so the sweep starts the DLL at the ss lock voltage, which was read
    at 100 C; whether that start or the corrector causes the drift was not separated. Listed.

  Every other case met its rows, among them the clock receiver at ss, 0 C with resistors 15% low
  (locked in 13.8 ns from reset), the DLL's lock at all four crossings, the interpolator (INL 3.1
  to 5.8 degrees) and the slicer offset (five seeds at each crossing).

CTLE boost at the crossed levels
  Attempts on the two boost cases above, each run with ``benches/ctle.py`` at both crossings
  (schematic):

  1. Boost capacitors 75 and 150 fF (from 60 and 120): high level 6.10 dB, low level 5.63 dB.
  2. Boost capacitors 90 and 180 fF: 6.33 and 5.80 dB; the low level is held by how much current
     the 180 mV step steers off the pad side through the degeneration.
  3. Degeneration 2.1 kohm (from 1.8) with those capacitors: 7.17 and 6.43 dB, but the tail at
     the low level fell to 1.8 mV under saturation, because more current stays on the pad side.
  4. With 100 input fins (from 80) as well: 7.13 and 6.99 dB, tail 7.8 mV over saturation, and
     every CTLE row met at tt, ss and ff, with the DC gain about 0.8 dB lower. The lane bench on
     it gave 0 PRBS7 errors in 264, 272 and 272 bits compared at tt, ss and ff, with summer eye
     heights of 266, 227 and 211 mV. Its sign-off run (commit 3460aab, a clean clone, 57 min 4 s)
     then failed: at ff the slicer offset bench stopped at seed 4, whose decision did not flip
     inside the bench's ramp (-9.42 to 14.58 mV), and at ff with resistors and capacitors high
     it stopped at seed 4 of five in the same way (42.93 to 66.93 mV). The offset bench had been
     run on it only at ss (five seeds, 3.89 mV).

  The CTLE is therefore as before the attempts, and both boost cases stay listed. The fourth
  attempt's boost holds, so the next step is to find why seed 4's calibration at ff ends outside
  the ramp with it (its DAC step about value 0 is 32.6 mV at ff with resistors and capacitors
  high), rather than to seek more boost.

Logic flow
----------

Size of the logic
  Synthesis gives about 28,500 cells with 4,738 registers, and the placed logic about 36,000
  instances (4,840 um2). Global route takes 12 minutes on 3 threads. The first detailed-route pass
  ended with 7,712 violations after 38 minutes on 3 threads and peaked near 10 GB, and the run was
  stopped in its second pass. The logic was then cut to 2,712 registers and about 19,300
  instances (one evaluation datapath for the eight lanes, each code held once, a three-word delay,
  one error counter, no reset on data), and with timing- and routability-driven placement back on
  it routes without violations.

Slow setup through the register decode
  At global route the slow setup slack is -132 ps. Every failing path runs from ``reg_address``
  through the clear-on-read decode of ``register_block`` into the 17-bit saturating add of the
  error count. The clear is now decoded into a register ahead of the single counter, and the
  slow setup slack of the routed logic is +30.63 ps.

Flow settings
  The floorplan's setup repair spent minutes on -23.7 ns over 4,099 endpoints, because the reset
  and clock nets are not buffered yet at that point, so it is skipped (``REMOVE_ABC_BUFFERS``).
  Timing- and routability-driven placement were off at first to save about 7 minutes, and the
  detailed route of the larger logic then failed (above), so both are on again. The kit's full-adder cells are slow at the slow corner, so the adders are built from plain
  gates (worst slack after placement -571 ps against -812 ps). Hold repair stuck at -126.5 ps on
  the register-bus inputs while their delays counted from the ideal clock edge. They now count from
  the mean clock arrival at the registers, and repair after the clock tree runs in
  ``flow/post_cts.tcl`` after the constraints are read again.

Detailed-route time
  Each full pass of the detailed router costs about 15 CPU minutes on the logic, and the router
  always makes two. Placement density, the global-route layer settings and the top routing layer
  did not change that cost. Two sites of padding each side of every cell cut the violations after
  the first pass from 4,077 to 3,731 and the passes from seven to four, and unbuffered ports removed
  425 cells, which brought the flow to 19 min 55 s on 3 threads. The global-route layer settings
  are read at floorplan, so a change to them needs a rerun from floorplan.

Clock-tree parasitics
  The clock-tree builder names its buffers after the lane clock port bits
  (``clkbuf_3_7__f_lane_clk_div[0]``), and ``read_spef`` could not find these names again, so 72
  clock buffers and their nets were timed without wire parasitics while only warnings were printed.
  The timing step now renames them before extraction and fails on any parasitics line it cannot
  read.

Lane on the trained codes
-------------------------

Warm start from the settled control voltages
  The lane now starts the DLL and DCC control voltages at the values that the same bench's
  characterisation settles to, as the plan asks, instead of locking from reset in every run. With
  ``.ic`` on the DLL control voltage and ``reset_dll`` released at 0 s, a feedback edge at power-up
  held the pump's ``dn`` for 0.35 ns and pulled the control voltage from 0.352 to 0.271 V at tt,
  the same failure as the first warm start. The lane now stands for 1 ns with every source idle and
  ``reset_dll`` asserted, and the main run starts from that state with the control voltages set.
  The control voltage then stays within 0.3518 to 0.3535 V and the lock flag rises at about 4 ns.

Held route nodes
  Holding the route's nodes as well gave a time step too small at the first time point, because
  every inductor is a short in the operating point and two held ends that disagree drive an
  unbounded current. Only receiver nodes are held.

DCC start-up
  The DCC integrates the standing clock until the first WCK edges arrive, and its duty error swings
  from +23% to -5% before settling within 0.3% after about 4.5 ns. Measured from 3.05 ns the odd
  eye read -401 mV. WCK now starts at 50 ps and the PRBS 15 periods later.

Stall at ff
  The ff lane still stalls with a 2 ps largest step, on a falling ``clk`` edge where the splitter's
  cross-coupled pairs switch (0.56, 1.56 and 44.24 ns in three runs), while the error names the
  first node in netlist order (``vref`` or a route node). The sparse solver, tighter and looser
  tolerances, ``gmin`` and ``rshunt`` left it in place, and the Gear method only moved it. Removing
  either cross-coupled pair of ``clk_buffer`` removed it. The circuit is unchanged and ff runs at a
  1.5 ps largest step (13.1 CPU minutes for the lane transient, against 35 at 1 ps before). With
  the transient iteration limit raised from 10 to 100 (``itl4``) one ff lane run went through at
  2 ps, in 16 CPU minutes on a loaded machine, which is no saving, so the lane keeps 1.5 ps.

  With the present clock path neither run stalls at 2 ps at ff. The lane transient of the ff
  sign-off run of dd8c04f, repeated at 2 ps from its own deck, gave 0 errors in 304 compared bits,
  an eye 207.2 mV high and 0.765 UI wide against 205.5 mV and 0.768 UI at 1.5 ps, with 18,329
  time points against 23,208. The whole clock run at ff at 2 ps put every edge 0.11 to 0.51 ps
  later than the 1.5 ps run of that sign-off run, with an INL of 6.68 against 6.63 degrees and a
  worst duty error of 0.14 against 0.10%. Every corner now runs at 2 ps, and a run that stalls is
  repeated at 1.5 ps and then at 1 ps.

DCC recovery before the compared window
  At ss the DCC control voltage swung from its settled 0.247 V to 0.179 V in the first nanosecond
  of the lane run, while the slicer clocks stood still before the first WCK edge arrived, then to
  0.457 V, and it was still 0.33 V when the compared window opened at 4.55 ns. It came within 1 mV
  of its settled level only after about 8 ns. The PRBS now follows the first WCK edge by 40
  periods, and the window check first failed every run at 8.0 mV (tt) and 5.1 mV (ss): the loop
  ripples by 12 and 7 mV peak to peak at the clock rate, which the raw control voltage carried into
  the check. Averaged over one clock period the departure inside the window is 0.56 mV at tt and
  1.14 mV at ss (schematic, ``python3 -m sharpread.lane`` at this tree's codes), and the check now
  uses that average.

Stop time of the lane deck
  With the PRBS moved 25 periods later, both lane runs failed after their transients had finished,
  because the deck printed the stop time to six digits (3.10833e-08 s), 0.05 ps short of the
  window that the bench then asked for. The deck now writes nine digits.

Clock sweep under an interpolator fault
  With the interpolator's four-unit and two-unit branches on each other's weight bits, the clock
  sweep at ss stopped at code 12, where the duty cycle still moved 0.30 point over the two
  measured cycles, so the model bench crashed before it printed the INL that the fault should
  raise (25.3 degrees at tt and 26.8 degrees at ff from the same sweep). The sweep now lists such
  codes and the model bench prints their count under its own row.

Interpolator bench stall under the quadrant fault
  In the copy with the quadrant bits swapped at the interpolator's decoder, the pi bench at ss
  stalled at 2 ps while code 0 was still settling (2.36 ns, the error naming ``vpi4#branch``), so
  the copy printed no INL and the fault was not caught (clean-clone ``.ci/run`` of 3a5aa4b).
  At 1 and 0.5 ps it stalled too, at 5.86 and 2.01 ns; at 1.5 ps it ran through and read 92.6
  degrees INL. The unpatched interpolator runs through at 2 ps at tt and ss and at 1 ps at ff.
  The pi bench now repeats a stalled transient at 1.5 ps and then at 1 ps, as the lane deck does,
  and prints the step it used; it and the dcc bench's range run share one helper for this,
  ``spice.run_stepped``. The nominal figures at tt, ss and ff are unchanged, since each runs
  through at its first step.

Shared characterisation runs
  For a while the characterisation runs went through a store keyed by each deck's content, so that
  the model and lane benches at one corner, and a planted fault's copy, simulated each run once.
  In the sign-off run of 071b0c0 every model-bench row at tt, ss and ff was then judged on the lane
  bench's simulations, and the copy that carried the interpolator fault took five of its six
  characterisation runs from the unpatched tree. A row must rest on the runs of its own bench, so
  the store was removed. Each bench now simulates everything it reports, and the cost is held in
  the bench instead: the clock, summer, calibration and DAC runs of a characterisation go side by
  side as separate ngspice processes (the trim runs follow the summer run, whose operating point
  they take), and the interpolator fault is aimed at a copy of the real-phase INL row held at ss
  alone, so its copy characterises once rather than at three corners.

Lane FIFO occupancy
  The FIFO began reading at two entries, and its two-flop pointer synchroniser added two more, so
  the write pointer led the read pointer by the whole depth of four at every read and an entry
  could be rewritten one write phase after it was read. Moving ``clk_div`` earlier lost words at 5
  of 54 write phases for a 166.7 ps move. The logic bench never moved ``clk_div`` and the flow
  declared the crossing's hold path false, so neither saw it. The FIFO now starts at one entry,
  the hold path is timed against its rewrite margin, and the logic bench moves each lane's
  ``clk_div`` with its interpolator code.

Offset bench ramps at ss
  The ramps stop as soon as the slicer under test decides 1. At ss a decision close to the flip can
  resolve after its read, so ``q`` passed the stop level on a decision read as 0 and the run ended
  without the 1 it stopped for. Such a run is now repeated to its end. A DAC midpoint that falls
  within a microvolt of two codes went to whichever side floating-point rounding favoured, against
  the documented rule, and now goes to the lower value. Seed 2 at tt and ff takes the lower code
  since.
