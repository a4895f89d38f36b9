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
termination to its own supply `vtt`, a CTLE against Vref = 0.829 VDD, a half-rate one-tap DFE with
direct feedback into two StrongARM slicers with 6-bit offset trim, and a latch-based 1:4
demultiplexer on each path.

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

Every figure below comes from a schematic simulation in ngspice 45 with the ASAP7 BSIM-CMG models.
None comes from the peak-distortion model, which is not built yet, and none from an extracted layout
(no block is drawn). A PRBS result proves only the bits it counts: transient noise is absent in
ngspice, so no error rate is claimed from it.

The lane figures are from the `lane` bench (`python3 -m sharpread.lane`, run by `signoff run` at
each corner): the whole lane on transistors from the far-end drivers through the coupled route,
pads, clock path and data path, with both aggressors switching on PRBS9 and PRBS11 at their worst
phase. 318 PRBS7 bits are sent after the DLL has locked from reset, and the bits recovered from the
demultiplexer after the first 24 are compared with those sent. The block figures are from the block
benches named in the datasheet.

| figure | specification | tt | ss | ff | ss, resistors -15% | tt, wire loads x2 |
|---|---|---|---|---|---|---|
| PRBS7 errors / bits compared | 0 errors, 254 bits or more | 0 / 304 | 0 / 309 | 0 / 304 | 0 / 309 | 0 / 308 |
| summer eye height, worse path (mV) | 44 or more at ss | 281 | 240 | 258 | 135 | 282 |
| summer eye width, worse path (UI) | 0.40 or more at ss | 0.92 | 0.89 | 0.93 | 0.91 | 0.92 |
| energy, clock path included, termination excluded (pJ/bit) | 1.5 or less at tt | 0.20 | 0.16 | 0.27 | 0.19 | 0.21 |
| energy with the clock receiver, DLL, Vref and bias shared by eight lanes (pJ/bit) | | 0.12 | 0.09 | 0.16 | 0.11 | 0.12 |
| channel loss at 6 GHz, 40 ohm ports with the pad (dB) | 9.0 to 9.5 | 9.25 | | | | |
| CTLE boost at 6 GHz over DC, strongest setting (dB) | 6 or more at ss | 9.32 | 8.56 | 8.95 | | |
| slicer residual offset after trim, worst of 20 seeds (mV) | 10 or less | 8.31 | 9.19 | 6.26 | | |
| duty-cycle error after correction, 45% and 55% input (%) | 2 or less | 0.16, 0.02 | 0.73, 1.20 | 0.08, 0.08 | | |
| interpolator codes over one period, INL (degrees) | 32, INL 15 or less at ss | 32, 2.45 | 32, 1.64 | 32, 4.85 | | |

The CTLE boost and the interpolator figures at tt and ff are from the block benches run while
designing; `signoff run` holds them at ss, where the specification sets them, and holds the slicer
offset and the duty-cycle error at every corner. Not yet built, and so not in the table: the peak-distortion model (timing margin and model
agreement), the training logic and its bench, and the logic's OpenROAD flow. They stand in
`signoff/pending`.

## Sign-off

The project is signed off by `signoff`, a command installed on the design machines (`signoff help`).
It is a tool the project needs and does not contain: it runs the project's benches at the locked
corners and holds every printed figure to the specification's limits in
`signoff/sharpread.limits.toml`. Only a run whose last line reads SIGNOFF PASS is signed off. While
items stand in `signoff/pending` the run ends in SIGNOFF OPEN, and nothing is released.

## Use

| command | what it does |
|---|---|
| `make lane` | runs the whole transistor lane at tt (`CORNER=ss` or `ff` for another) and prints the PRBS result with its bit count, the summer eye and the energy per bit |
| `make unit` | installs the Python packages and runs the unit tests |
| `make test` | the unit tests, then `signoff run signoff/sharpread.toml` whole; `.ci/run` calls this |
| `make channel` | regenerates `benches/channel_model.sp` and `doc/channel_loss.png` from `sharpread/channel.py` |

The tools come from the design machine: ngspice 45 with OSDI, the ASAP7 PDK under `$PDK_ROOT`,
and `signoff`. Python 3.11 with numpy, scipy, scikit-rf, matplotlib and pytest is installed from
`requirements.txt`.

## Tree

| folder | contents |
|---|---|
| `circuits/` | one block a file, hand-written SPICE; `rx_lane.sp` and `rx_clock.sp` are the levels that instantiate them |
| `benches/` | block benches, the generated channel model and the far-end driver |
| `sharpread/` | the lane bench and the measurement code in Python |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of every measurement |
| `doc/` | datasheet, design review, design notes and plots |
