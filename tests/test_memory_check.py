import numpy as np
import pytest

import memory_check
from synthetic import SLOT, VDD, square, write_raw

CYCLE = 4 * SLOT
SWING = 18e-3
PROBE = 0.5e-3


def channel(gain=3.0, kept=0.3e-3, start=(2e-3, -1e-3), cycles=24, ready=3e-9):
    """Latch inputs of a channel that keeps kept (at the input) of its last decision's sign, and
    start[k] of its start level in the k-th probe cycle after ready."""
    time = np.arange(0, ready + (cycles + 1) * CYCLE, 2e-12)
    starts = ready + 100e-12 + CYCLE * np.arange(cycles)
    pattern = [PROBE + SWING, PROBE, PROBE - SWING, PROBE]
    vd = np.full_like(time, PROBE + SWING)
    latch = np.zeros_like(time)
    previous, probes = 1, 0
    for index, begin in enumerate(starts):
        value = pattern[index % 4]
        sample, decision = begin + SLOT, begin + 2 * SLOT
        vd = np.where(time >= begin - SLOT, value, vd)
        error = kept * previous
        if value == PROBE:
            if probes < len(start):
                error += start[probes]
            probes += 1
        latch = np.where(time >= sample, gain * (value + error), latch)
        latch = np.where(time >= decision + SLOT / 2, 0.0, latch)
        previous = 1 if value > PROBE else (-1 if value < PROBE else previous)
    return {"time": time, "v(ready)": square(time, [ready], []),
            "v(inp)": 0.2 + vd / 2, "v(inn)": 0.2 - vd / 2,
            "v(xp)": 0.8 + latch / 2, "v(xn)": 0.8 - latch / 2,
            "v(trk0)": square(time, starts + SLOT / 2, starts + SLOT),
            "v(lclk0)": square(time, starts + 2 * SLOT, starts + 3 * SLOT)}


def figures(waves):
    rows = memory_check.probe_cycles(waves, VDD)
    return memory_check.memory(rows, SWING, PROBE)


def test_known_memories_and_gain():
    # the swing cycles carry the kept share too, which pulls the gain 2 % low
    decision, start, gain = figures(channel())
    assert gain == pytest.approx(3.0, rel=0.03)
    assert decision == pytest.approx(0.3e-3, rel=0.03)
    assert start == pytest.approx(2e-3, rel=0.03)
    exact = figures(channel(kept=0.0))
    assert exact[2] == pytest.approx(3.0, rel=1e-4)
    assert exact[1] == pytest.approx(2e-3, rel=1e-3)


def test_twice_the_gain_gives_the_same_figures():
    one = figures(channel(gain=3.0))
    two = figures(channel(gain=6.0))
    assert two[0] == pytest.approx(one[0], abs=2e-6)
    assert two[2] == pytest.approx(2 * one[2], rel=1e-3)


@pytest.mark.parametrize("start", [(2e-3, -0.5e-3), (-0.5e-3, 2e-3)])
def test_worst_start_probe_in_both_orders(start):
    _, found, _ = figures(channel(start=start))
    assert found == pytest.approx(2e-3, rel=0.03)


def test_storage_that_forgets_gives_zero():
    decision, start, _ = figures(channel(kept=0.0, start=(0.0, 0.0)))
    assert decision == pytest.approx(0.0, abs=1e-7)
    assert start == pytest.approx(0.0, abs=1e-7)


def test_inverted_latch_inputs_are_refused():
    waves = channel()
    waves["v(xp)"], waves["v(xn)"] = waves["v(xn)"], waves["v(xp)"]
    with pytest.raises(memory_check.CheckError, match="against the input"):
        figures(waves)


def test_too_short_a_run_gives_no_figure():
    with pytest.raises(memory_check.CheckError):
        figures(channel(cycles=9))


def test_main_prints_the_worst_and_fails_on_a_garbled_file(tmp_path, capsys):
    path = write_raw(tmp_path / "cmp_memory.raw", channel())
    code = memory_check.main(["--raw", str(path), "--swing", str(SWING), "--probe", str(PROBE), "--vdd", "1.2"])
    assert code == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["memory_mv"]) == pytest.approx(2.0, rel=0.03)
    path.write_bytes(path.read_bytes()[:-4000])
    code = memory_check.main(["--raw", str(path), "--swing", str(SWING), "--probe", str(PROBE), "--vdd", "1.2"])
    assert code == 1
    assert "memory_mv" not in capsys.readouterr().out


def test_missing_vector_fails(tmp_path, capsys):
    waves = channel()
    del waves["v(xn)"]
    path = write_raw(tmp_path / "cmp_memory.raw", waves)
    code = memory_check.main(["--raw", str(path), "--swing", str(SWING), "--probe", str(PROBE), "--vdd", "1.2"])
    assert code == 1
    assert "memory_mv" not in capsys.readouterr().out
