import numpy as np
import pytest

from sharpread.spice import SimulationError
import scripts

bench = scripts.load("benches/pump.py", "pump_bench")


def table(up=40e-6, dn=38e-6):
    sweep = np.linspace(0.25, 0.45, 41)
    return {
        "time": sweep,
        "up": np.full_like(sweep, up) - (sweep - 0.35) * 10e-6,
        "dn": np.full_like(sweep, dn) + (sweep - 0.35) * 10e-6,
        "source_margin": 0.5 - sweep,
        "sink_margin": sweep - 0.2,
    }


def test_currents_are_read_at_the_lock_point():
    found = bench.figures(table(), 0.35)
    assert found["up_ua"] == pytest.approx(40.0)
    assert found["dn_ua"] == pytest.approx(38.0)
    assert found["mismatch_pct"] == pytest.approx(2 / 39 * 100)
    assert found["source_margin_mv"] == pytest.approx(50.0)
    assert found["sink_margin_mv"] == pytest.approx(50.0)
    assert bench.figures(table(), 0.4)["up_ua"] == pytest.approx(39.5)


def test_lock_point_outside_the_sweep_fails():
    with pytest.raises(SimulationError, match="does not reach"):
        bench.figures(table(), 0.5)


def test_reversed_current_fails():
    with pytest.raises(SimulationError, match="not flowing"):
        bench.figures(table(dn=-38e-6), 0.35)


def test_sweep_covers_every_lock_point():
    assert bench.LOW < min(bench.LOCK.values()) and bench.HIGH > max(bench.LOCK.values())
    assert set(bench.LOCK) == {"tt", "ss", "ff"}
