import json
import os
import re
import subprocess
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from sharpread import model, prbs

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TOP = "byte_receiver"
LANES = 8

BYTE_PERIOD_FS = 1_333_332
LANE_PERIOD_FS = BYTE_PERIOD_FS // 2
CLOCK_HZ = 750e6
# the demultiplexer's data change 29 to 57 ps after clk_div falls
DATA_DELAY_FS = 40_000
RESET_CYCLES = 8
BASE_PERIODS = 16

# the sequencer's parameters, checked at the start of a run
SETTLE_CYCLES = 16
READ_WORDS = 16

WARM_UP_BITS = 32
CHUNK_BITS = 512
POLL_CYCLES = 16
CHECK_CYCLES = 256
COUNT_CYCLES = 64
SAMPLE_CYCLES = 48
LATE_PERIODS = 6

# the DLL as the logic sees it: lock this many byte cycles after reset_dll falls, and a lost lock
# that nobody resets comes back by itself after LOSS_CYCLES
LOCK_CYCLES = 24
LOSS_CYCLES = 40

# the code sweep after training: cycles at each code, and the first of them left for the FIFO
SWEEP_CYCLES = 24
SWEEP_SETTLE = 8

PATTERN = (0xB13A, 0x8A6E, 0x2AAE, 0x92BA, 0xB598, 0xCA5C, 0x4A6D, 0x74E4)
PATTERN_BITS = np.array([(word >> index) & 1 for word in PATTERN for index in range(16)], dtype=np.int8)
PRBS_BITS = prbs.prbs(7, 127)

ADDRESS = {
    "ctle_code": 0x00,
    "dfe_code": 0x01,
    "train_ctrl": 0x02,
    "timeout": 0x03,
    "train_status": 0x04,
    "failed_slicers": 0x05,
    "failed_lanes": 0x06,
    "prbs_loopback": 0x07,
    "pi_code": 0x08,
    "trim": 0x10,
    "word_slip": 0x20,
    "word_delay": 0x28,
    "prbs_errors": 0x30,
    "prbs_select": 0x31,
    "prbs_sticky": 0x32,
    "ctle_offset": 0x38,
}
STEP_OFFSET = 1
STEP_COARSE = 2
STEP_READ = 3
STEP_FINE = 4
STEP_WORD = 5
STEP_DLL = 6
PHASE_MEASURE = 2
PHASE_EVALUATE = 3
DELAY_DEPTH = 3


class TrainingError(RuntimeError):
    pass


@dataclass
class LaneSetup:
    phase_fs: int
    start_cycles: int
    divider: int
    skew_bits: int
    prbs_phase: int
    offsets_v: tuple = (0.0, 0.0)
    stuck_low: bool = False
    late_error_codes: tuple = ()
    trims: tuple | None = None
    ctle_offset: int | None = None


@dataclass
class Case:
    name: str
    responses: str
    ctle: int
    dfe: int
    lanes: list
    seed: int = 1
    noise_v: float = 1e-3
    mid_shift_v: float = 0.0
    skip: int = 0
    timeout: int = 4096
    trace_lane: int = 0
    measure_latency: bool = False
    lock_cycles: int | None = LOCK_CYCLES
    # (step, cycles into it) at which lock is lost, in order; step 0 counts from the end of training
    lock_losses: tuple = ()
    sweep_codes: bool = False


def lane_setups(seed, sigma_v=0.025, offsets_v=None, ideal_lanes=(), block=0, common_sigma_v=0.05):
    """Clock phase, start, divider state, skew and slicer offsets of every lane from one fixed seed.

    Each slicer's offset is the lane's common offset (sigma common_sigma_v, drawn apart so the other
    draws do not depend on it) plus its own (sigma sigma_v).

    Lane l of block b takes combination 8*b + l of skew (bit 0), divider state (bits 1 and 2) and the
    half of the lane period in which its clock rises (bit 3). A clock rising in the second half takes
    its byte from the falling edge before, which moves the 8:16 pairing by one byte, so blocks 0 and
    1 together give every word rotation for a given interpolator code.
    """
    rng = np.random.default_rng(seed)
    common = np.random.default_rng([seed, 1]).normal(0.0, common_sigma_v, LANES)
    lanes = []
    half = LANE_PERIOD_FS // 2
    for lane in range(LANES):
        combination = 8 * block + lane
        offsets = rng.normal(0.0, sigma_v, 2)
        lanes.append(LaneSetup(
            phase_fs=int(rng.integers(1, half - DATA_DELAY_FS)) + (combination >> 3) * half,
            start_cycles=int(rng.integers(0, 4)),
            divider=(combination >> 1) & 3,
            skew_bits=combination & 1,
            prbs_phase=int(rng.integers(0, 127)),
            offsets_v=tuple(float(value + common[lane]) for value in offsets),
        ))
    if offsets_v is not None:
        for lane, pair in enumerate(offsets_v):
            lanes[lane].offsets_v = (float(pair[0]), float(pair[1]))
    for lane in ideal_lanes:
        lanes[lane].offsets_v = (0.0, 0.0)
    return lanes


def word_bits(value):
    return [(value >> index) & 1 for index in range(16)]


def clock_shifts(corner):
    """clk_div's shift in fs at each interpolator code against code 0. The divider counts slicer clock
    edges, so clk_div moves with clk_s, whose codes lie within one WCK period."""
    return [int(round((edge - corner.clk[0]) * 1e15)) for edge in corner.clk]


# stimulus on the model

class LaneModel:
    """One lane's slicer decisions on the model, grouped into bytes the way the demultiplexer does."""

    def __init__(self, responses, case, lane, setup):
        self.setup = setup
        self.receiver = model.Receiver(responses, ctle=case.ctle, dfe=case.dfe, offsets=setup.offsets_v,
                                       noise_v=case.noise_v, seed=case.seed * 1000 + lane,
                                       mid_shift_v=case.mid_shift_v)
        corner = self.receiver.corner
        self.even_index = []
        for code in range(model.CODES):
            _, even_phase, _ = self.receiver.phases(code)
            self.even_index.append(int(round((corner.clk[code] - even_phase) / corner.unit)))
        self.modes = []
        self.key = None
        self.first = 0
        self.decisions = np.zeros(0, dtype=np.int8)
        self.code_since = None
        self.code = None
        self.late_from = None

    def dram_bits(self, start, stop):
        """Bits the DRAM launches for this lane in UI start..stop-1."""
        index = np.arange(start, stop)
        sequence = PRBS_BITS[(index + self.setup.prbs_phase) % 127]
        pattern = PATTERN_BITS[index % PATTERN_BITS.size]
        bits = sequence
        for begin, mode in self.modes:
            bits = np.where(index >= begin, pattern if mode == "pattern" else sequence, bits)
        return bits.astype(np.int8)

    def pad_bits(self, start, stop):
        return self.dram_bits(start - self.setup.skew_bits, stop - self.setup.skew_bits)

    def set_mode(self, mode, from_ui):
        self.modes.append((from_ui, mode))
        self.key = None

    def byte(self, period, settings):
        """Eight decisions (data[0] first in time) for lane clock period `period` under the settings
        (interpolator code, trims, cal_en, DAC code and the tap code that the lane receives)."""
        pi_code, trim_even, trim_odd, cal, dac, tap = settings
        if pi_code != self.code:
            self.code = pi_code
            self.code_since = period
        if self.setup.stuck_low:
            return 0
        first = 8 * (period + BASE_PERIODS) + 2 * self.setup.divider + self.even_index[pi_code]
        key = (pi_code, trim_even, trim_odd, cal, dac, tap, len(self.modes))
        if key != self.key or first < self.first or first + 8 > self.first + self.decisions.size:
            # an even start keeps the model's slicer paths on the same bits as the demultiplexer's
            start = first - WARM_UP_BITS - first % 2
            bits = self.pad_bits(start, first + CHUNK_BITS)
            decided = self.receiver.decide(bits, pi_code, trims=(trim_even, trim_odd), cal=bool(cal),
                                           ctle_offset=dac, dfe=tap)
            self.key = key
            self.first = first
            self.decisions = decided[first - start:]
        chunk = self.decisions[first - self.first:first - self.first + 8]
        value = int(sum(int(bit) << index for index, bit in enumerate(chunk)))
        if pi_code in self.setup.late_error_codes and self.late_from is not None \
                and 0 <= period - self.code_since - self.late_from < LATE_PERIODS:
            value ^= 0xFF
        return value


class ByteBench:
    """The RTL byte under cocotb with every lane closed around the model."""

    def __init__(self, dut, case, responses):
        self.dut = dut
        self.case = case
        self.lanes = [LaneModel(responses, case, lane, setup) for lane, setup in enumerate(case.lanes)]
        self.shift_fs = clock_shifts(self.lanes[0].receiver.corner)
        self.clock = 0
        self.data = 0
        self.locked = 0
        self.lock_count = 0
        self.loss_left = 0
        self.losses = list(case.lock_losses)
        self.losses_fired = 0
        self.dll_resets = 0
        self.reset_dll = 0
        self.step_since = 0
        self.done_at = None
        self.dll_cycle = 0
        self.sweep = None
        self.settings = [(0, 32, 32, 0, 0, case.dfe)] * LANES
        self.pattern = 0
        self.cycle = 0
        self.trace = {"cycle": [], "pi": [], "trim_even": [], "trim_odd": [], "ctle_offset": [], "cal_en": [],
                      "errors": [], "step": []}
        self.cal_cycles = []
        self.cal_taps = set()
        self.data_taps = set()
        self.offset_cycles = []
        self.busy_cycles = []
        self.words = []
        self.sampling = False
        self.forced = {}
        self.marker_seen = {}
        self.late_arrivals = []
        self.late_watch = False
        self.marker_after = 0
        self.step = 0
        self.steps = []
        self.snapshot_at = None
        self.snapshots = {}

    # clocks and data

    async def lane_clock(self, lane):
        """One lane's clk_div and data, each event at its place in the lane period moved by the clk_s
        shift of the code that the lane receives at that moment."""
        from cocotb.triggers import Timer

        setup = self.case.lanes[lane]
        rise = setup.phase_fs
        fall = (rise + LANE_PERIOD_FS // 2) % LANE_PERIOD_FS
        data = (fall + DATA_DELAY_FS) % LANE_PERIOD_FS
        events = sorted(((rise, "rise"), (fall, "fall"), (data, "data")))
        now = 0
        period = 0
        while True:
            for offset, kind in events:
                at = period * LANE_PERIOD_FS + offset + self.shift_fs[self.settings[lane][0]]
                at = max(at, now + 1)
                await Timer(at - now, unit="fs")
                now = at
                if kind == "rise":
                    if period >= setup.start_cycles:
                        self.clock |= 1 << lane
                        self.dut.lane_clk_div.value = self.clock
                elif kind == "fall":
                    self.clock &= ~(1 << lane)
                    self.dut.lane_clk_div.value = self.clock
                else:
                    if lane in self.forced:
                        value = self.forced[lane](period)
                    else:
                        value = self.lanes[lane].byte(period, self.settings[lane])
                    self.data = (self.data & ~(0xFF << (8 * lane))) | (value << (8 * lane))
                    self.dut.lane_data.value = self.data
            period += 1

    async def dll_model(self):
        from cocotb.triggers import RisingEdge

        cycle = 0
        current = 0
        while True:
            await RisingEdge(self.dut.clk)
            cycle += 1
            self.dll_cycle = cycle
            step, reset_dll = self.dut.step.value, self.dut.reset_dll.value
            if not (step.is_resolvable and reset_dll.is_resolvable):
                continue
            if int(step) != current:
                current = int(step)
                self.step_since = cycle
            self.dll(cycle, current, int(reset_dll))

    def dll(self, cycle, step, reset_dll):
        """The lock flag: low under reset_dll, up LOCK_CYCLES after it falls, and dropped at each loss."""
        if reset_dll and not self.reset_dll:
            self.dll_resets += 1
        self.reset_dll = reset_dll
        if reset_dll:
            self.locked = 0
            self.lock_count = 0
            self.loss_left = 0
        elif self.loss_left:
            self.loss_left -= 1
            if not self.loss_left:
                self.locked = 1
        elif not self.locked and self.case.lock_cycles is not None:
            self.lock_count += 1
            if self.lock_count >= self.case.lock_cycles:
                self.locked = 1
        if self.losses and self.locked:
            target, cycles = self.losses[0]
            if target == 0:
                due = self.done_at is not None and cycle - self.done_at >= cycles
            else:
                due = self.done_at is None and step == target and cycle - self.step_since >= cycles
            if due:
                self.losses.pop(0)
                self.losses_fired += 1
                self.locked = 0
                self.loss_left = LOSS_CYCLES
        self.dut.locked.value = self.locked

    # outputs, sampled once a byte clock

    async def monitor(self):
        from cocotb.triggers import ReadOnly, RisingEdge

        dut = self.dut
        lane = self.case.trace_lane
        while True:
            await RisingEdge(dut.clk)
            await ReadOnly()
            self.cycle += 1
            pi = int(dut.pi_code.value)
            even = int(dut.trim_even.value)
            odd = int(dut.trim_odd.value)
            cal = int(dut.cal_en.value)
            dac = int(dut.ctle_offset.value)
            tap = int(dut.dfe_code.value)
            self.settings = [((pi >> (5 * index)) & 31, (even >> (6 * index)) & 63, (odd >> (6 * index)) & 63, cal,
                              (dac >> (6 * index)) & 63, tap) for index in range(LANES)]
            pattern = int(dut.pattern_select.value)
            if pattern != self.pattern:
                self.pattern = pattern
                now_ui = 8 * (self.cycle * 2 + BASE_PERIODS) + 64
                for model_lane in self.lanes:
                    model_lane.set_mode("pattern" if pattern else "prbs", now_ui)
            step = int(dut.step.value)
            if step != self.step:
                self.step = step
                self.steps.append(step)
                self.snapshot_at = (self.cycle + 3, step)
            if self.snapshot_at is not None and self.cycle == self.snapshot_at[0]:
                self.snapshots[str(self.snapshot_at[1])] = self.registers()
                self.snapshot_at = None
            errors = _known(dut.lane_errors.value)
            errors_valid = int(dut.lane_errors_valid.value)
            busy = int(dut.busy.value)
            if busy:
                self.busy_cycles.append(self.cycle)
                self.trace["cycle"].append(self.cycle)
                self.trace["pi"].append(self.settings[lane][0])
                self.trace["trim_even"].append(self.settings[lane][1])
                self.trace["trim_odd"].append(self.settings[lane][2])
                self.trace["ctle_offset"].append(model.dac_value(self.settings[lane][4]))
                self.trace["cal_en"].append(cal)
                self.trace["errors"].append((errors >> lane) & (errors_valid >> lane) & 1)
                self.trace["step"].append(step)
            if cal:
                self.cal_cycles.append(self.cycle)
                self.cal_taps.add(tap)
            elif busy:
                self.data_taps.add(tap)
            if step == STEP_OFFSET:
                self.offset_cycles.append(self.cycle)
            if self.late_watch and step == STEP_READ:
                phase = int(dut.sequencer.phase.value)
                count = int(dut.sequencer.wait_count.value)
                for index, model_lane in enumerate(self.lanes):
                    if not model_lane.setup.late_error_codes:
                        continue
                    fresh = (errors >> index) & (errors_valid >> index) & 1
                    code = int(dut.sequencer.trial.value) & 31
                    key = (index, code)
                    # a code change disturbs the stream, so its settling time is left out
                    settled = phase in (PHASE_MEASURE, PHASE_EVALUATE)
                    if fresh and settled and code in model_lane.setup.late_error_codes \
                            and key not in self.marker_seen:
                        self.marker_seen[key] = True
                        self.late_arrivals.append((index, code, phase, count))
            if self.sampling and int(dut.byte_valid.value):
                self.words.append((self.cycle, _known(dut.byte_words.value)))
            if self.sweep is not None:
                self.sweep_sample(_known(dut.aligned_words.value), _known(dut.aligned_valid.value))
            if self.forced:
                aligned = _known(dut.aligned_words.value)
                for index in self.forced:
                    if self.cycle > self.marker_after and index not in self.marker_seen \
                            and (aligned >> (16 * index)) & 0xFFFF:
                        self.marker_seen[index] = self.cycle

    def registers(self):
        pi = int(self.dut.pi_register.value)
        even = int(self.dut.trim_even_register.value)
        odd = int(self.dut.trim_odd_register.value)
        dac = int(self.dut.ctle_offset_register.value)
        return {
            "failed_lanes": int(self.dut.failed_lanes.value),
            "failed_slicers": int(self.dut.failed_slicers.value),
            "pi": [(pi >> (5 * lane)) & 31 for lane in range(LANES)],
            "trim_even": [(even >> (6 * lane)) & 63 for lane in range(LANES)],
            "trim_odd": [(odd >> (6 * lane)) & 63 for lane in range(LANES)],
            "ctle_offset": [(dac >> (6 * lane)) & 63 for lane in range(LANES)],
        }

    # register bus

    async def write(self, name, value, offset=0):
        from cocotb.triggers import RisingEdge

        dut = self.dut
        await RisingEdge(dut.clk)
        dut.reg_address.value = ADDRESS[name] + offset
        dut.reg_write_data.value = value
        dut.reg_write.value = 1
        await RisingEdge(dut.clk)
        dut.reg_write.value = 0

    async def read(self, name, offset=0):
        from cocotb.triggers import ReadOnly, RisingEdge

        dut = self.dut
        await RisingEdge(dut.clk)
        dut.reg_address.value = ADDRESS[name] + offset
        dut.reg_read.value = 1
        await RisingEdge(dut.clk)
        dut.reg_read.value = 0
        await ReadOnly()
        return int(dut.reg_read_data.value)

    async def cycles(self, count):
        from cocotb.triggers import ClockCycles

        await ClockCycles(self.dut.clk, count)

    # latency from a lane's data pins to the aligned words, for placing errors late in a window

    async def measure_latency(self, lanes):
        start = self.cycle * 2 + 8
        mark = start + 16

        def forced(period):
            return 0xFF if period == mark else 0

        self.marker_seen = {}
        self.marker_after = self.cycle + 11
        for lane in lanes:
            self.forced[lane] = forced
        await self.cycles(40)
        latency = {}
        for lane in lanes:
            if lane not in self.marker_seen:
                raise TrainingError(f"the latency marker never reached the aligned words of lane {lane}")
            mark_time = self.case.lanes[lane].phase_fs + mark * LANE_PERIOD_FS + LANE_PERIOD_FS // 2 + DATA_DELAY_FS
            latency[lane] = self.marker_seen[lane] - 1 - mark_time / BYTE_PERIOD_FS
        self.forced = {}
        self.marker_seen = {}
        await self.cycles(16)
        return latency


    # words through the FIFO while the code moves clk_div, from counting bytes at the lane pins

    def sweep_sample(self, aligned, valid):
        sweep = self.sweep
        sweep["cycles"] += 1
        if sweep["cycles"] <= SWEEP_SETTLE:
            return
        for lane in range(LANES):
            if not (valid >> lane) & 1:
                sweep["gaps"][lane] += 1
                continue
            word = (aligned >> (16 * lane)) & 0xFFFF
            low, high = word & 0xFF, word >> 8
            last = sweep["last"][lane]
            if high != (low + 1) & 0xFF or (last is not None and low != (last + 2) & 0xFF):
                sweep["slips"][lane] += 1
            sweep["last"][lane] = low
            sweep["words"][lane] += 1

    async def sweep_codes(self, trained):
        """Every interpolator code on every lane, one code step at a time from the trained code round
        to it again, with counting bytes at the pins so that a lost or repeated word shows."""
        for lane in range(LANES):
            await self.write("word_slip", 0, lane)
            self.forced[lane] = lambda period: period & 0xFF
        self.sweep = {"cycles": 0, "last": [None] * LANES, "words": [0] * LANES, "slips": [0] * LANES,
                      "gaps": [0] * LANES}
        for step in range(1, 33):
            for lane in range(LANES):
                await self.write("pi_code", (trained[lane] + step) % 32, lane)
            await self.cycles(SWEEP_CYCLES)
        sweep, self.sweep = self.sweep, None
        self.forced = {}
        return {"codes": 32, "words": sweep["words"], "slips": sweep["slips"], "gaps": sweep["gaps"]}


def _known(value):
    """A data signal as an integer, its unknown bits as 0, because data registers have no reset."""
    if value.is_resolvable:
        return int(value)
    return int(re.sub("[^01]", "0", str(value)), 2)


def _status(raw):
    return {
        "raw": raw,
        "busy": bool(raw & 1),
        "done": bool(raw & 2),
        "timed_out": bool(raw & 4),
        "step_timed_out": (raw >> 3) & 15,
        "dll_locked": bool(raw & (1 << 7)),
        "step": (raw >> 8) & 7,
        "dll_timed_out": bool(raw & (1 << 11)),
        "dll_failed": bool(raw & (1 << 12)),
        "dll_lost": bool(raw & (1 << 13)),
    }


def _ui_of(word, lane_model):
    """DRAM UI (modulo 127) of a 16-bit PRBS7 word, or None when the word is not in the sequence."""
    bits = word_bits(word)
    for position in range(127):
        if all(PRBS_BITS[(position + index) % 127] == bit for index, bit in enumerate(bits)):
            return (position - lane_model.setup.prbs_phase) % 127
    return None


async def train(dut, case, responses):
    """Reset, train and check one case; returns the record that run() and the bench read."""
    import cocotb
    from cocotb.clock import Clock
    from cocotb.triggers import ClockCycles

    for name, value in (("SETTLE_CYCLES", SETTLE_CYCLES), ("READ_WORDS", READ_WORDS)):
        if int(getattr(dut.sequencer, name).value) != value:
            raise TrainingError(f"the sequencer's {name} is not the {value} that the bench assumes")
    bench = ByteBench(dut, case, responses)
    dut.reset_n.value = 0
    dut.reg_write.value = 0
    dut.reg_read.value = 0
    dut.reg_address.value = 0
    dut.reg_write_data.value = 0
    dut.lane_clk_div.value = 0
    dut.lane_data.value = 0
    dut.locked.value = 0
    Clock(dut.clk, BYTE_PERIOD_FS, unit="fs").start()
    for lane in range(LANES):
        cocotb.start_soon(bench.lane_clock(lane))
    cocotb.start_soon(bench.monitor())
    cocotb.start_soon(bench.dll_model())
    await ClockCycles(dut.clk, RESET_CYCLES)
    dut.reset_n.value = 1
    await ClockCycles(dut.clk, 16)

    record = {"case": case.name}
    late_lanes = [lane for lane, setup in enumerate(case.lanes) if setup.late_error_codes]
    if late_lanes:
        latency = await bench.measure_latency(late_lanes)
        record["latency_cycles"] = {str(lane): value for lane, value in latency.items()}
        for lane in late_lanes:
            # the burst reaches the checker about three words before the window closes, counting the
            # two cycles the code takes to reach the pins and the lane's own latency
            start = SETTLE_CYCLES + READ_WORDS - 5 - int(np.ceil(latency[lane]))
            bench.lanes[lane].late_from = 2 * start
        bench.late_watch = True

    await bench.write("ctle_code", case.ctle)
    await bench.write("dfe_code", case.dfe)
    await bench.write("timeout", case.timeout)
    for lane, setup in enumerate(case.lanes):
        if setup.trims is not None:
            await bench.write("trim", setup.trims[0], 2 * lane)
            await bench.write("trim", setup.trims[1], 2 * lane + 1)
        if setup.ctle_offset is not None:
            await bench.write("ctle_offset", setup.ctle_offset, lane)
    await bench.write("train_ctrl", 1 | (case.skip << 1))

    limit = 4 * (case.timeout + 64) + 4096
    for _ in range(0, limit, POLL_CYCLES):
        await bench.cycles(POLL_CYCLES)
        status = await bench.read("train_status")
        if status & 2 and not status & 1:
            break
    else:
        raise TrainingError(f"training did not finish in {limit} cycles")

    bench.done_at = bench.dll_cycle
    record["status"] = _status(status)
    record["status"]["failed_slicers"] = await bench.read("failed_slicers")
    record["status"]["failed_lanes"] = await bench.read("failed_lanes")
    record["cycles"] = len(bench.busy_cycles)
    lanes = []
    for lane in range(LANES):
        lanes.append({
            "pi": await bench.read("pi_code", lane),
            "trim_even": await bench.read("trim", 2 * lane),
            "trim_odd": await bench.read("trim", 2 * lane + 1),
            "ctle_offset": await bench.read("ctle_offset", lane),
            "word_slip": await bench.read("word_slip", lane),
            "word_delay": await bench.read("word_delay", lane),
            "ctle": case.ctle,
            "dfe": case.dfe,
        })
    record["lanes"] = lanes

    # PRBS7 after training: every lane's sticky flag over the whole window, then each lane's count
    await bench.write("train_ctrl", 1 << 5)
    await bench.cycles(SETTLE_CYCLES)
    await bench.read("prbs_sticky")
    await bench.cycles(CHECK_CYCLES)
    sticky = await bench.read("prbs_sticky")
    record["prbs_sticky"] = [(sticky >> lane) & 1 for lane in range(LANES)]
    counts = []
    for lane in range(LANES):
        await bench.write("prbs_select", lane)
        await bench.cycles(4)
        await bench.read("prbs_errors")
        await bench.cycles(COUNT_CYCLES)
        counts.append(await bench.read("prbs_errors"))
    record["prbs_errors"] = counts
    record["prbs_bits"] = 16 * CHECK_CYCLES

    # the checkers on the logic's own generator
    await bench.write("prbs_loopback", 1)
    await bench.cycles(SETTLE_CYCLES)
    await bench.read("prbs_sticky")
    await bench.cycles(CHECK_CYCLES // 4)
    sticky = await bench.read("prbs_sticky")
    record["loopback_errors"] = [(sticky >> lane) & 1 for lane in range(LANES)]
    await bench.write("prbs_loopback", 0)
    await bench.cycles(SETTLE_CYCLES)

    # the byte's words against the bits sent
    bench.sampling = True
    await bench.cycles(SAMPLE_CYCLES)
    bench.sampling = False
    rows = []
    for _, value in bench.words:
        rows.append([_ui_of((value >> (16 * lane)) & 0xFFFF, bench.lanes[lane]) for lane in range(LANES)])
    record["word_ui"] = rows

    if case.sweep_codes:
        record["sweep"] = await bench.sweep_codes([lane["pi"] for lane in lanes])

    # a loss of lock after training only sets status
    record["final_status"] = _status(await bench.read("train_status"))
    record["busy_after"] = len(bench.busy_cycles) - record["cycles"]
    record["dll_resets"] = bench.dll_resets
    record["steps"] = bench.steps
    record["losses_fired"] = bench.losses_fired

    record["trace"] = bench.trace
    record["cal_cycles"] = [bench.cal_cycles[0], bench.cal_cycles[-1], len(bench.cal_cycles)] if bench.cal_cycles else []
    record["offset_cycles"] = [bench.offset_cycles[0], bench.offset_cycles[-1], len(bench.offset_cycles)] if bench.offset_cycles else []
    record["cal_taps"] = sorted(bench.cal_taps)
    record["data_taps"] = sorted(bench.data_taps)
    record["late_arrivals"] = bench.late_arrivals
    record["snapshots"] = bench.snapshots
    record["setups"] = [asdict(setup) for setup in case.lanes]
    return record


# simulation

def _cocotb_environment():
    import cocotb_tools.config
    import find_libpython

    environment = dict(os.environ)
    libpython = find_libpython.find_libpython()
    if libpython is None:
        raise TrainingError("libpython was not found, so cocotb cannot start")
    environment["GPI_USERS"] = ";".join([libpython, cocotb_tools.config.pygpi_entry_point()])
    environment["PYGPI_PYTHON_BIN"] = sys.executable
    environment["PYTHONPATH"] = os.pathsep.join([str(ROOT)] + sys.path)
    environment["PATH"] = environment.get("PATH", "") + os.pathsep + str(cocotb_tools.config.libs_dir)
    environment["TOPLEVEL_LANG"] = "verilog"
    environment["COCOTB_TOPLEVEL"] = TOP
    return environment


def build(folder):
    """Compile the RTL for cocotb into folder; returns the simulation file."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    commands = folder / "timescale.f"
    commands.write_text("+timescale+1ps/1fs\n")
    target = folder / f"{TOP}.vvp"
    sources = sorted(str(path) for path in RTL.glob("*.sv"))
    if not sources:
        raise TrainingError(f"no RTL under {RTL}")
    result = subprocess.run(["iverilog", "-g2012", "-I", str(RTL), "-f", str(commands), "-s", TOP, "-o", str(target),
                             *sources],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise TrainingError(f"iverilog failed:\n{result.stderr}")
    return target


def simulate(case, folder, simulation=None):
    """Run one case in Icarus under cocotb in its own folder; returns its record."""
    import cocotb_tools.config

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    simulation = Path(simulation or build(folder)).resolve()
    case_file = folder / "case.json"
    record_file = folder / "record.json"
    case_file.write_text(json.dumps(asdict(case)))
    if record_file.exists():
        record_file.unlink()
    environment = _cocotb_environment()
    environment["COCOTB_TEST_MODULES"] = "sharpread.training"
    environment["COCOTB_TEST_FILTER"] = "train_case"
    environment["COCOTB_RESULTS_FILE"] = str(folder / "results.xml")
    environment["COCOTB_RANDOM_SEED"] = str(case.seed)
    environment["SHARPREAD_CASE"] = str(case_file)
    environment["SHARPREAD_RECORD"] = str(record_file)
    command = ["vvp", "-m", cocotb_tools.config.lib_entry("vpi", "icarus"), str(simulation), "-none"]
    with open(folder / "sim.log", "w") as log:
        result = subprocess.run(command, cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not record_file.exists():
        tail = (folder / "sim.log").read_text()[-3000:]
        raise TrainingError(f"simulation of case {case.name} failed (exit {result.returncode}):\n{tail}")
    record = json.loads(record_file.read_text())
    if "error" in record:
        raise TrainingError(f"case {case.name}: {record['error']}")
    return record


def _load_case():
    data = json.loads(Path(os.environ["SHARPREAD_CASE"]).read_text())
    data["lanes"] = [LaneSetup(**{**lane, "offsets_v": tuple(lane["offsets_v"]),
                                  "late_error_codes": tuple(lane["late_error_codes"]),
                                  "trims": tuple(lane["trims"]) if lane["trims"] is not None else None})
                     for lane in data["lanes"]]
    data["lock_losses"] = tuple(tuple(loss) for loss in data["lock_losses"])
    return Case(**data)


try:
    import cocotb as _cocotb
except ImportError:
    _cocotb = None

if _cocotb is not None and os.environ.get("SHARPREAD_CASE"):
    @_cocotb.test()
    async def train_case(dut):
        case = _load_case()
        target = Path(os.environ["SHARPREAD_RECORD"])
        try:
            responses = model.load(case.responses)
            record = await train(dut, case, responses)
        except Exception as error:
            target.write_text(json.dumps({"error": f"{type(error).__name__}: {error}"}))
            raise
        target.write_text(json.dumps(record))


# runner for the model and lane benches

def run(responses_path, folder, offsets_v=None, seed=1, victim_ideal=True):
    """Train the byte in RTL on the model of the given responses and return the lane codes.

    offsets_v lists (even, odd) slicer offsets in volts for the first lanes; the others are drawn
    from the seed. Lane 0 is the victim of the transistor lane and has no slicer offsets when
    victim_ideal is set. The CTLE and DFE codes are the model's choice. Each lane's codes include its
    ctle_offset register (sign and magnitude) beside the trims. Raises TrainingError when the
    simulation fails, when lane 0 is flagged or counts PRBS7 errors, or when a step times out.
    """
    responses = model.load(responses_path)
    ctle, dfe = model.choose_settings(responses)
    lanes = lane_setups(seed, offsets_v=offsets_v, ideal_lanes=(0,) if victim_ideal else ())
    case = Case(name=f"training seed {seed}", responses=str(Path(responses_path).resolve()), ctle=ctle, dfe=dfe,
                lanes=lanes, seed=seed)
    record = simulate(case, folder)
    status = record["status"]
    if status["failed_lanes"] & 1 or status["failed_slicers"] & 3 or status["timed_out"]:
        raise TrainingError(f"training flagged lane 0 or timed out: {status}")
    if record["prbs_errors"][0] or record["prbs_sticky"][0]:
        raise TrainingError(f"lane 0 counted {record['prbs_errors'][0]} PRBS7 errors after training")
    return {
        "cycles": record["cycles"],
        "clock_hz": CLOCK_HZ,
        "training_us": record["cycles"] / CLOCK_HZ * 1e6,
        "lanes": record["lanes"],
        "status": status,
        "prbs_errors": record["prbs_errors"],
        "trace": record["trace"],
    }
