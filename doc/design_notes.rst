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
