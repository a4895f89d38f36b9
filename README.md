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

RESULTS_TABLE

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
