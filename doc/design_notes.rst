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
  140 mV. ``rvt`` devices sit lower and bring the loss to 17 to 22%. The range is still not
  linear to the plan's figure (see the datasheet).

Tails out of saturation
  Tails mirrored from ``nbias`` at 20 uA per fin need 0.22 V and had 0.20 V at ss. The CTLE now
  biases its tails locally at 5 uA per fin, which needs 0.13 V.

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
