"""Known answers of the benches' clock source, run in ngspice."""
import subprocess
from pathlib import Path

import numpy as np
import pytest

import rawfile

BENCHES = Path(__file__).resolve().parent.parent / "benches"


@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clock")
    deck = Path("tests/cases/bench_clock.sp").read_text()
    deck = deck.replace("$BENCHES", str(BENCHES)).replace("$RAWFILE", str(folder / "clock.raw"))
    (folder / "clock.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "clock.sp"], cwd=folder, check=True, capture_output=True)
    return rawfile.read(folder / "clock.raw")


@pytest.mark.parametrize("name, period, delay", [("c2g", 500e-12, 0.0), ("c500", 2e-9, 0.37e-9)])
def test_edges_cross_mid_supply_where_the_pulse_sources_did(waves, name, period, delay):
    # the 30 ps ramps from delay that it replaces crossed 0.6 V 15 ps in, and half a period later
    time, values = waves["time"], rawfile.signal(waves, name)
    rises = rawfile.crossings(time, values, 0.6)
    falls = rawfile.crossings(time, values, 0.6, rising=False)
    count = len(rises)
    assert np.allclose(rises, delay + 15e-12 + period * np.arange(count), atol=0.5e-12)
    assert np.allclose(falls[:count], delay + 15e-12 + period / 2 + period * np.arange(count), atol=0.5e-12)
    assert values[0] < 0.1


@pytest.mark.parametrize("name", ["c2g", "c500"])
def test_edges_take_24_ps_from_10_to_90_percent(waves, name):
    time, values = waves["time"], rawfile.signal(waves, name)
    low = rawfile.crossings(time, values, 0.12)
    high = rawfile.crossings(time, values, 1.08)
    assert np.allclose(high - low[:len(high)], 24e-12, atol=0.5e-12)
    assert values.max() == pytest.approx(1.2, abs=1e-3)
