# sharpread

sharpread is the read-data receiver of a GPU memory controller's graphics-memory port, designed at
transistor level on the ASAP7 predictive 7 nm PDK. Each DQ lane receives single-ended NRZ data at
12 Gb/s against a forwarded 6 GHz clock (WCK) and delivers eight bits and their 1.5 GHz clock. The
design is pre-layout, at 0.70 V (0.665 to 0.735 V) over 0 to 100 C.

The clock path is full-rate. A four-stage delay line is locked to one WCK period by a
phase-frequency detector, so its taps are true quadrature phases whatever the input duty cycle. Each
lane interpolates between adjacent taps in 32 codes and corrects its own duty cycle at the slicer
clock pins, so the rising edges of `clk` and `clkb` fire the even and odd slicers exactly half a
period apart and no bimodal jitter arises. The approach follows the DLL of "Development of
Single-Chip Multi-GB/s DRAMs" (Crisp et al., ISSCC, DLL section) and the duty-cycle corrector of the
2.5-V, 72-Mbit, 2.0-GByte/s packet-based DRAM paper (section IV). The data path is plain: a 40 ohm
termination to its own supply `vtt`, a CTLE against Vref = 0.829 VDD with a 6-bit offset DAC that
takes out the offset common to both paths, a half-rate one-tap DFE with direct feedback into two
StrongARM slicers with 6-bit offset trim, and a latch-based 1:4 demultiplexer on each path.

The byte's logic (`rtl/`, SystemVerilog) assembles 16-bit words at 750 MHz and trains every lane:
offset calibration with the DFE tap off (the CTLE offset DAC on each slicer's own votes, set at the
midpoint of the two nulls in volts, then each slicer's trim), coarse vertical centring of the DAC,
read centring of the interpolator code, fine vertical centring of the DAC in volts and word
alignment, each under its own time-out. A peak-distortion
model in Python, built at each corner from transistor pulse, crosstalk, tap, trim and clock-edge
responses, predicts the timing margin and closes the logic's loops in its testbench.

```
 far end                 channel                      rx_lane
 open-drain  --> coupled 3-line RLGC --> pad --+-- rx_term (40 ohm to vtt)
 6 mA, 20 ps     9.25 dB at 6 GHz             |
 200 fF          200 fF pad and ESD           +--> ctle --+--> dfe_summer (even) --> slicer (clk)  --+--> demux --> data[7:0]
                                                           |          ^ tap <-- odd decision         |     clk_div (1.5 GHz)
                                                           +--> dfe_summer (odd)  --> slicer (clkb) --+
                                                                      ^ tap <-- even decision
 wck_t/wck_c --> channel pair --> rx_clock: clock_rx --> 4 x dll_delay --> ph0..ph270 --> pi --> dcc --> clk_buffer --> clk, clkb
                                  dll_pfd, dll_cp, loop capacitor, dll_lock (shared by the byte)     (per lane)
```

## Results

Each figure below names its source. A schematic figure is from ngspice 45 with the ASAP7 BSIM-CMG
models, a model figure is from the peak-distortion model built from transistor runs at the same
corner, and none comes from an extracted layout (no block is drawn). The figures are from the
`signoff run` of commit 8188661 (later commits change documents, the crossed-corner runner and the project's own pending items; a CTLE trial between them was reverted) on a clean clone with an
empty HOME, which `.ci/run` finished in 51 min 17 s on 8 cores, using 327.0 CPU minutes (user
19545 s plus system 72 s) and ending in SIGNOFF OPEN, with 61 of 70 spec items passed, every
failing item on the pending list and 4 of 4 planted faults caught. Both are within the project's limits of 60 minutes and 360 CPU minutes; the run of 6017f7d, with the same figures, took 57 min 56 s and 385.7 CPU minutes (design notes, Clock sweeps over CI's limits). Every bench, and every planted fault's copy, simulates what it reports, so the lane and
model benches each characterise the blocks at their corner. The lane bench (`python3 -m
sharpread.lane`) characterises the blocks on transistors at its corner, builds the model, trains
the byte's RTL in Icarus on it, and then runs the whole lane on transistors with the codes that the
logic chose, from the far-end drivers through the coupled route with both aggressors switching at
the model's worst phases. Every PRBS result is one run of 284 PRBS7 bits sent, of which the bits
after the first 24 are compared; transient noise is absent in ngspice, so no error rate is claimed
from it. The timing margin is a model estimate at 1e-12 that assumes 0.7 ps rms clock-to-data
jitter and 1 mV rms at the slicer input (the summer output).

| figure | source | specification | tt | ss | ff | ss, resistors -15% | tt, wire loads x2 |
|---|---|---|---|---|---|---|---|
| PRBS7 errors / bits compared | schematic | 0 errors, 254 bits or more | 0 / 264 | 0 / 272 | 0 / 272 | 0 / 272 | 0 / 272 |
| summer eye height at the slicer edge about the trained threshold, worse path (mV) | schematic | 44 or more at ss | 256 | 230 | 193 | 124 | 256 |
| eye centre less trained threshold, even path (mV) | schematic | | -7.5 | -1.9 | 25.7 | 4.4 | 4.8 |
| summer eye width about the slicer edge at the trained threshold, worse path (UI) | schematic | 0.40 or more at ss | 0.90 | 0.90 | 0.82 | 0.88 | 0.88 |
| model eye height on the lane's pattern against the schematic (%) | model and schematic | 20 or less | 4.7 | 2.5 | 3.9 | 1.6 | 0.8 |
| energy, clock path included, termination excluded (pJ/bit) | schematic | 1.5 or less at tt | 0.21 | 0.17 | 0.28 | 0.20 | 0.22 |
| timing margin at the trained threshold and code (UI) | model | 0.10 or more | 0.417 | 0.511 | 0.217 | | |
| interpolator INL on the DLL's real phases (degrees) | model on schematic edges | 15 or less | 9.09 | 5.61 | 13.49 | | |
| duty-cycle error after correction, worst of 32 codes on the DLL's phases, 45% and 55% WCK (%) | schematic | 2 or less | 0.18, 0.19 | 0.17, 0.24 | 0.20, 0.49 | | |
| slicer residual offset after trim, 20 seeds (mV), seeds calibrated | schematic | 10 or less, 20 of 20 | 8.53, 20 | 5.91, 20 | 9.34, 20 | | |

The block figures (CTLE boost, offset DAC reach, interpolator and DCC, channel loss, DFE loop), the
margin split into its terms and the clock cases of `make clock-cases` are in the datasheet. The
logic bench (RTL on the tt model) prints 0 failures in 12 cases. At ff the byte's training leaves
the victim's threshold 26 mV below its eye's centre: on the same ff responses the present logic
sets the CTLE offset DAC one step away from where the logic before the size reduction set it, so
the ff eye about the threshold fell from 235 to 194 mV (still far above every limit). The DLL's repair for doubled wire loads raised the interpolator INL on real phases from 3.34 to 7.25 degrees at tt and from 6.22 to 10.53 degrees at ff, and with the integrating corrector and the interpolator's 10k self-bias resistor it is now 9.09 degrees at tt and 13.49 degrees at ff, within 15 but with little to spare at ff; the timing margin is 0.417 UI at tt and 0.217 UI at ff (0.455 and 0.313 before the corrector). The cause of the rise at ff has not been traced. The logic
routes at both libraries in under 20 minutes (`make flow`), but the flow is not yet a sign-off
bench, and no block is drawn on ASAP7, so the flow carries no planted fault. Still open, and
listed in `signoff/pending` with their figures: the corrector under mismatch (the dcc bench's
mismatch mode is not built, and `make clock-mismatch` read up to 4.05% over 20 seeds at tt before
the integrating corrector), the lane at ss with doubled wire loads (the DLL locks there, but the
corrector does not settle at every code of the clock sweep), the delay line's length at ff with doubled
loads (504 ps, three periods), the flow rows, and four crossed cases of `make crossed` (the CTLE
at ss with resistors and capacitors low, where the offset DAC's reach and the boost at the pad's low
level fall short, the CTLE's boost at the pad's high level at ff, 100 C, 0.665 V, and the
delay-line range deck and the corrector's settling at ss, 0 C).

## Sign-off

The project is signed off by `signoff`, a command installed on the design machines (`signoff help`).
It is a tool the project needs and does not contain: it runs the project's benches at the locked
corners and holds every printed figure to the specification's limits in
`signoff/sharpread.limits.toml`. Only a run whose last line reads SIGNOFF PASS is signed off. While
items stand in `signoff/pending` the run ends in SIGNOFF OPEN, and nothing is released.

## Use

| command | what it does |
|---|---|
| `make install` | makes the virtual environment `build/venv` and installs `requirements.txt` into it |
| `make unit` | the unit tests, the logic's reset test and a short cocotb case |
| `make test` | the unit tests beside `signoff run signoff/sharpread.toml` whole; `.ci/run` calls this |
| `make model` | characterises the blocks at tt (`CORNER=ss` or `ff` for another), trains the RTL on the model and prints the margin with its terms |
| `make lane` | the same, then the whole transistor lane on the trained codes, with the PRBS result and its bit count, the summer eye, the energy per bit and the model's eye on the same pattern |
| `make logic` | the logic bench on the committed tt responses, and `doc/training_trace.png` |
| `make responses` | regenerates the committed tt responses `tests/cases/responses_tt.json` from the transistors |
| `make channel` | regenerates `benches/channel_model.sp` and `doc/channel_loss.png` from `sharpread/channel.py` |
| `make margin-scan` | draws `doc/margin_scan.png`, the model's vertical margin over the sampling phase at tt, ss and ff, from the responses that `make model` leaves |
| `make crossed` | runs each block bench once at four crossed corners and writes `doc/crossed_corners.csv` (outside sign-off, about 2.5 CPU hours) |
| `make clock-mismatch` | runs the whole clock path, DLL included, over 20 fixed mismatch seeds at tt and writes `doc/clock_mismatch.csv` (outside sign-off, about 3.5 CPU hours) |
| `make flow` | takes the logic through the stock OpenROAD flow for ASAP7 and times it at the slow and fast libraries (not yet in sign-off, see below) |

The tools come from the design machine: ngspice 45 with OSDI, the ASAP7 PDK under `$PDK_ROOT`,
Icarus Verilog and `signoff`. `make install` and `.ci/run` make a virtual environment under
`build/venv` from the machine's `python3` (3.11 or later) and install numpy 2, scipy, scikit-rf,
matplotlib, pytest and cocotb 2 into it from `requirements.txt`. `build/venv/bin` must come first
on PATH for `signoff run`, because signoff starts bench commands with `python3`; `.ci/run` sees to
it and stops with a plain message when ngspice, the ASAP7 OSDI model, `iverilog` or `signoff` is
missing.

## Tree

| folder | contents |
|---|---|
| `circuits/` | one block a file, hand-written SPICE; `rx_lane.sp` and `rx_clock.sp` are the levels that instantiate them |
| `benches/` | block benches, the generated channel model and the far-end driver |
| `sharpread/` | the characterisation, the peak-distortion model, the training runner, the lane bench and the measurement code in Python |
| `rtl/` | the byte's training logic in SystemVerilog, one module a file |
| `flow/` | the logic's OpenROAD design configuration, constraints and flow script |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of every measurement; `logic/` the cocotb bench and reset test; `cases/` the tt responses written by `make responses`; `faults/` the planted faults |
| `doc/` | datasheet, design review, design notes and plots |
