import pytest

import memory_check
from synthetic import VDD, Storage, write_raw

SWING = 18e-3
PROBE = 0.5e-3
ARGUMENTS = ["--swing", str(SWING), "--probe", str(PROBE), "--vdd", "1.2"]


def figures(storage):
    rows = memory_check.probe_cycles(storage.waves, VDD)
    return memory_check.memory(rows, SWING, PROBE)


def run(tmp_path, capsys, waves):
    path = write_raw(tmp_path / "cmp_memory.raw", waves)
    code = memory_check.main(["--raw", str(path)] + ARGUMENTS)
    output = capsys.readouterr()
    printed = dict(line.split(" = ") for line in output.out.splitlines())
    return code, printed, output.err


def settled_before_swing(step, share):
    """Stored value before a +swing cycle once the alternating pattern has settled, at the input."""
    keep = 1 - step
    values = [PROBE, PROBE - SWING, PROBE, PROBE + SWING]  # the cycles before it, latest first
    return step * share * sum(keep ** age * value for age, value in enumerate(values)) / (1 - keep ** 4)


def test_known_memories_gain_and_alpha():
    found = figures(Storage(kept=0.3e-3, start=0.3e-3))
    assert found["gain"] == pytest.approx(3.0, rel=0.01)
    assert found["alpha"] == pytest.approx(1 / 3, abs=0.002)
    assert found["decision"] == pytest.approx(0.3e-3, rel=0.01)
    # the first probe comes one pulse after ready
    assert found["start"] == pytest.approx(0.3e-3 * 2 / 3, rel=0.03)
    assert found["held"] == pytest.approx(0.0, abs=2e-6)


def test_known_held_memory():
    found = figures(Storage(share=0.01, start=0.05e-3))
    expected = 0.01 * (PROBE + SWING) - settled_before_swing(1 / 3, 0.01)
    assert found["held"] == pytest.approx(expected, rel=0.02)
    assert found["alpha"] == pytest.approx(1 / 3, abs=0.002)


def test_twice_the_gain_gives_the_same_figures():
    one = figures(Storage(kept=0.3e-3, start=0.3e-3, share=0.002))
    two = figures(Storage(kept=0.3e-3, start=0.3e-3, share=0.002, gain=6.0))
    for name in ("decision", "start", "held", "alpha"):
        assert two[name] == pytest.approx(one[name], abs=1e-6)
    assert two["gain"] == pytest.approx(2 * one["gain"], rel=1e-3)


@pytest.mark.parametrize("wake", [(0.2e-3, -0.05e-3), (-0.05e-3, 0.2e-3)])
def test_worst_start_probe_in_both_orders(wake):
    storage = Storage(share=0.004, wake=wake)
    # against the last probe of each kind before the hold, less the storage's own walk
    stored = storage.stored
    expected = max(abs(wake[0] - stored[1] + stored[21]), abs(wake[1] - stored[3] + stored[23]))
    assert figures(storage)["start"] == pytest.approx(expected, rel=0.01)
    assert expected == pytest.approx(0.2e-3, rel=0.04)


def test_integrating_storage_of_the_review_fails_the_row(tmp_path, capsys):
    # 2 % a pulse toward 18 % of the input: the bench's 22 held cycles are far short of 3/alpha
    code, printed, error = run(tmp_path, capsys, Storage(step=0.02, share=0.18).waves)
    assert code == 1
    assert "memory_mv" not in printed
    assert "3/alpha = 150" in error


def test_integrating_storage_held_long_enough_is_measured():
    storage = Storage(step=0.02, share=0.18, alternating=164, held=160, time_step=10e-12)
    found = figures(storage)
    assert found["alpha"] == pytest.approx(0.02, abs=0.001)
    # judged from 3/alpha = 150 held cycles on, where 95 % of the walk is done
    expected = 0.18 * (PROBE + SWING) - settled_before_swing(0.02, 0.18)
    assert found["held"] == pytest.approx(0.954 * expected, rel=0.02)
    assert found["held"] > 0.1e-3


def test_storage_with_no_input_stored_passes(tmp_path, capsys):
    code, printed, _ = run(tmp_path, capsys, Storage(start=0.05e-3, kept=0.01e-3).waves)
    assert code == 0
    assert float(printed["memory_held_mv"]) == pytest.approx(0.0, abs=1e-3)
    assert float(printed["memory_mv"]) < 0.1
    assert float(printed["memory_alpha"]) == pytest.approx(1 / 3, abs=0.002)


def test_storage_that_walks_nowhere_gives_no_alpha():
    with pytest.raises(memory_check.CheckError, match="alpha is unknown"):
        figures(Storage())


@pytest.mark.parametrize("worst, storage", [
    ("memory_start_mv", Storage(start=0.3e-3, share=0.002)),
    ("memory_held_mv", Storage(start=0.03e-3, share=0.01)),
    ("memory_decision_mv", Storage(start=0.03e-3, kept=0.2e-3)),
])
def test_main_prints_the_worst_term(tmp_path, capsys, worst, storage):
    code, printed, _ = run(tmp_path, capsys, storage.waves)
    assert code == 0
    terms = ["memory_decision_mv", "memory_start_mv", "memory_held_mv"]
    assert max(terms, key=lambda name: float(printed[name])) == worst
    assert printed["memory_mv"] == printed[worst]


def test_inverted_latch_inputs_are_refused():
    storage = Storage(start=0.05e-3)
    storage.waves["v(xp)"], storage.waves["v(xn)"] = storage.waves["v(xn)"], storage.waves["v(xp)"]
    with pytest.raises(memory_check.CheckError, match="against the input"):
        figures(storage)


@pytest.mark.parametrize("alternating, held", [(9, 22), (24, 1), (24, 8)])
def test_too_short_a_run_gives_no_figure(alternating, held):
    with pytest.raises(memory_check.CheckError):
        figures(Storage(start=0.05e-3, share=0.002, alternating=alternating, held=held))


def test_garbled_file_fails(tmp_path, capsys):
    path = write_raw(tmp_path / "cmp_memory.raw", Storage(start=0.05e-3).waves)
    path.write_bytes(path.read_bytes()[:-4000])
    assert memory_check.main(["--raw", str(path)] + ARGUMENTS) == 1
    assert "memory_mv" not in capsys.readouterr().out


@pytest.mark.parametrize("vector", ["v(xn)", "v(hp)"])
def test_missing_vector_fails(tmp_path, capsys, vector):
    waves = Storage(start=0.05e-3).waves
    del waves[vector]
    code, printed, _ = run(tmp_path, capsys, waves)
    assert code == 1
    assert "memory_mv" not in printed
