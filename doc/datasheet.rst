sharpread datasheet
===================

sharpread receives one byte of a graphics-memory read port: eight single-ended DQ lanes at
12 Gb/s NRZ and a forwarded 6 GHz clock (WCK), on the ASAP7 predictive 7 nm PDK at 0.70 V. Each lane
delivers eight bits in time order with their own 1.5 GHz clock. This sheet describes one lane and
the clock path that the byte shares. Every figure is from a schematic simulation in ngspice 45 with
the ASAP7 BSIM-CMG models and names the bench that made it. No figure comes from the peak-distortion
model, which is not built yet, and none from an extracted layout, because no block is drawn.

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
   * - ``te5`` to ``te0``, ``to5`` to ``to0``, ``cal_en``
     - in
     - slicer offset trims of the even and odd paths, and the calibration switch
   * - ``data0`` to ``data7``, ``clk_div``
     - out
     - eight bits in time order and their 1.5 GHz clock; data change just after ``clk_div`` falls
   * - ``dcc_ctrl``
     - out
     - duty-cycle corrector control voltage, for start-up and probing
   * - ``vdd``, ``vss``
     - supply
     - core supply and ground

The pad is terminated in 40 ohm to ``vtt``. The CTLE is a pseudo-differential ``nmos_rvt`` pair
with 1.8 kohm of degeneration and a 2-bit degeneration capacitor, referenced to Vref. A series PMOS
opens between pad and CTLE gate while ``cal_en`` is asserted, and a shunt PMOS ties the gate to
Vref, so the pad is never tied to Vref. Two summers add the CTLE output to a 4-bit tap current that
the other path's slicer steers directly. While ``cal_en`` is asserted the tap current is split
equally, so the slicers cannot hold each other during offset calibration. Each StrongARM slicer
has a 6-bit trim by an unbalanced auxiliary pair and a NOR SR latch that holds its decision for a
full clock period. Each path is divided 1:4 by C2MOS latches clocked at 3 GHz and 1.5 GHz from
dividers of the slicer clock, with no reset, so word alignment in the logic sets the rotation.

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
     - asserted once the phase error has stayed small for about ten cycles
   * - ``vctrl``
     - out
     - DLL control voltage, for start-up and probing
   * - ``nbias``, ``vdd``, ``vss``
     - in, supply
     - bias, core supply and ground

The clock receiver is a two-stage differential amplifier whose first stage is degenerated with a
capacitor, so it undoes the channel's extra loss at 6 GHz and keeps the input duty cycle. Four
delay stages, each of four inverters starved on both sides from a replica, are locked to one
period by a phase-frequency detector and an 80 uA charge pump into a 300 fF loop capacitor. The
first reference edge after ``reset_dll`` is masked, so any shortest delay below one period locks to
exactly one period. Each lane's interpolator picks two adjacent phases with its two high code bits
and mixes them in eight steps of tri-state units on a 24 fF node, which is then restored through an
AC-coupled self-biased inverter. The duty-cycle corrector skews the falling edge only, so it never
moves the interpolator's phase. Its detector is a NAND SR latch set by the rising edge of ``clk``
and reset by the rising edge of ``clkb``, both at the slicer pins, filtered on both outputs and
integrated onto ``dcc_ctrl``. A splitter with equal stage counts drives ``clk`` and ``clkb``.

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
   * - CTLE boost at 6 GHz over DC, setting 3 (dB)
     - 9.32
     - 8.56
     - 8.95
     - ``ctle``, loaded by both summers
   * - CTLE boost, settings 0, 1, 2 at ss (dB)
     -
     - 0.4, 5.7, 7.8
     -
     - ``ctle``
   * - CTLE DC gain (V/V)
     - 0.89
     - 0.84
     - 0.91
     - ``ctle``
   * - CTLE output common mode (V)
     - 0.515
     - 0.497
     - 0.530
     - ``ctle``
   * - Vref shift with ``cal_en`` asserted (mV)
     - -0.005
     - -0.011
     - -0.002
     - ``ctle``
   * - Summer tap at code 15 (mV differential)
     - 78.6
     - 65.1
     - 90.8
     - ``benches/summer_char.py``
   * - Slicer clock to ``q``, mean (ps)
     - 29.2
     - 39.1
     - 23.5
     - ``benches/dfe_loop.py``
   * - DFE loop, slicer clock to tap settled within 10% (ps)
     - 46.1
     - 61.5
     - 37.5
     - ``benches/dfe_loop.py``
   * - Slicer residual offset after trim, worst of 20 seeds (mV)
     - 8.31
     - 9.19
     - 6.26
     - ``offset``
   * - Demultiplexer setup and hold to ``clk_div`` rising (ps)
     - 299, 361
     - 288, 370
     - 306, 355
     - ``demux``
   * - DLL lock time from reset (ns)
     - 7.7
     - 13.4
     - 5.0
     - ``clock``, 45% and 55% input
   * - DLL fourth-tap error after lock (ps)
     - 0.03
     - 1.20
     - 0.74
     - ``clock``
   * - DLL tap spacing error, rising and falling (ps)
     - 1.7, 1.3
     - 2.0, 5.3
     - 2.0, 2.3
     - ``clock``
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
   * - Interpolator INL (degrees)
     - 2.45
     - 1.64
     - 4.85
     - ``pi``
   * - Duty-cycle error after correction, 45% and 55% input (%)
     - 0.16, 0.02
     - 0.73, 1.20
     - 0.08, 0.08
     - ``dcc``, absolute value

The benches named by file are development benches (``make characterise``) and are not part of
``signoff run``. The longest delay at ff is a lower bound from a 20 mV grid of control voltages.

Lane results
------------

The lane bench runs the whole lane on transistors: the far-end open-drain drivers, the coupled
route with both aggressors switching (PRBS9 and PRBS11, launched at the phase where their crosstalk
peaks at the victim's sampling instant), the pads and terminations, the clock path from
``reset_dll`` and the data path. The DLL locks in 120 WCK cycles, the interpolator code is chosen
from the clock edge at that point, and 318 PRBS7 bits follow. The bits from the demultiplexer after
the first 24 are compared with those sent. The CTLE setting, the DFE tap and the trims are chosen
before the run from the transistor pulse responses of all four CTLE settings at the corner. Each
figure below is from ``python3 -m sharpread.lane`` at the corner, as ``signoff run`` runs it
(schematic). A run this short proves no error rate.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss, resistors -15%
     - tt, wire loads x2
   * - PRBS7 errors / bits compared
     - 0 / 304
     - 0 / 309
     - 0 / 304
     - 0 / 309
     - 0 / 308
   * - Summer eye height, worse path (mV)
     - 281
     - 240
     - 258
     - 135
     - 282
   * - Summer eye width, worse path (UI)
     - 0.92
     - 0.89
     - 0.93
     - 0.91
     - 0.92
   * - Energy, clock path charged whole (pJ/bit)
     - 0.20
     - 0.16
     - 0.27
     - 0.19
     - 0.21
   * - Energy, shared clock path over eight lanes (pJ/bit)
     - 0.12
     - 0.09
     - 0.16
     - 0.11
     - 0.12
   * - CTLE setting, DFE tap code, trim code, interpolator code
     - 3, 0, 34, 4
     - 3, 2, 40, 10
     - 3, 0, 25, 10
     - 3, 2, 31, 8
     - 3, 0, 34, 0

The energy excludes the termination supply ``vtt`` and includes the clock receiver, DLL, Vref and
bias charged whole to the lane. It is far below the plan's 11.7 mW estimate, mainly because the
CTLE (0.29 mW), the demultiplexer (35 uW) and the interpolator with the DCC (0.17 mW) draw much less
than budgeted. Doubling every wire load moves the tt eye by less than 1 mV and 0.01 UI. The summer
eye at tt is shown in ``eye_tt.png`` (made by ``make plots``).

.. image:: eye_tt.png

Open items
----------

The peak-distortion model, the training logic with its bench and its OpenROAD flow, and the four
planted faults are not built yet, so the rows that judge them (timing margin, model agreement,
logic and flow) stand in ``signoff/pending``. Nothing was simulated with mismatch except the slicer
offset bench. The CTLE does not yet stay linear over Vref - 180 mV to Vref + 140 mV at ss: its
incremental gain changes by about 20% at both ends of that range (ctle bench).
