import numpy as np
import pytest

import macro_check
import wake_check
from synthetic import Macro, square, write_raw

FREQUENCY = 2e9 * 435 / 512
TONE = macro_check.Tone(FREQUENCY, 0.018)
LEVEL = 4.5e-3


def two_wakes(first_ready=40, second_ready=400, second_rise=170e-9):
    macro = Macro(FREQUENCY, 0.018, slots=700)
    time = macro.time
    macro.waves["v(en)"] = square(time, [2e-9, second_rise], [150e-9])
    ready = [macro.edges[first_ready] + 60e-12, macro.edges[second_ready] + 60e-12]
    macro.waves["v(ready)"] = square(time, ready, [150.1e-9])
    return macro, ready


def first_capture(macro, after):
    return min(edge + 40e-12 for slot, edge in enumerate(macro.edges) if slot % 4 == 2 and edge + 40e-12 > after)


def test_worst_wake_in_both_orders():
    late_second, ready = two_wakes(40, 400, 170e-9)
    worst, times = wake_check.check(late_second.waves, TONE, 1.2, LEVEL)
    assert times[0] == pytest.approx(first_capture(late_second, ready[0]) - 2e-9, abs=1e-13)
    assert times[1] == pytest.approx(first_capture(late_second, ready[1]) - 170e-9, abs=1e-13)
    assert worst == max(times) == times[1]

    late_first, ready = two_wakes(80, 360, 170e-9)
    worst, times = wake_check.check(late_first.waves, TONE, 1.2, LEVEL)
    assert worst == max(times) == times[0]


def test_wrong_decision_after_ready_voids_the_figure():
    macro, ready = two_wakes()
    time = macro.time
    words = macro_check.capture_words(macro.waves, 1.2, ready[1], time[-1])
    word = next(word for word in words if abs(TONE.at(word.instants[2] + 20e-12)) > 9e-3)
    window = (time > word.capture - 300e-12) & (time < word.capture + 300e-12)
    macro.waves["v(dout2)"] = np.where(window, 1.2 - macro.waves["v(dout2)"], macro.waves["v(dout2)"])
    with pytest.raises(macro_check.CheckError, match="wrong decisions"):
        wake_check.check(macro.waves, TONE, 1.2, LEVEL)


def test_ready_that_never_falls_between_wakes_is_refused():
    macro, _ = two_wakes()
    macro.waves["v(ready)"] = square(macro.time, [macro.edges[40] + 60e-12], [])
    with pytest.raises(macro_check.CheckError, match="rises of ready"):
        wake_check.check(macro.waves, TONE, 1.2, LEVEL)


def test_a_track_that_ends_while_clk2g_is_stopped_samples_nothing():
    # the common-mode track of a wake whose clock starts late ends with clk2g stopped
    macro, ready = two_wakes()
    _, times = wake_check.check(macro.waves, TONE, 1.2, LEVEL)
    time = macro.time
    gap = (time > 152e-9) & (time < 168e-9)
    macro.waves["v(clk2g)"] = np.where(gap, 0.0, macro.waves["v(clk2g)"])
    macro.waves["v(trk0)"] = np.where(gap, square(time, [156e-9], [158e-9]), macro.waves["v(trk0)"])
    falls, _ = macro_check.sampling_edges(macro.waves, 1.2)[0]
    assert not np.any((falls > 152e-9) & (falls < 168e-9))
    assert wake_check.check(macro.waves, TONE, 1.2, LEVEL)[1] == pytest.approx(times, abs=1e-13)


def test_main_from_raw_and_broken_files(tmp_path, capsys):
    macro, ready = two_wakes()
    path = write_raw(tmp_path / "wake.raw", macro.waves)
    arguments = ["--raw", str(path), "--frequency", str(FREQUENCY), "--amplitude", "0.018", "--vdd", "1.2"]
    assert wake_check.main(arguments) == 0
    expected = (first_capture(macro, ready[1]) - 170e-9) * 1e9
    assert f"wake_ns = {expected:.3f}" in capsys.readouterr().out
    path.write_bytes(path.read_bytes()[:-80])
    assert wake_check.main(arguments) == 1
    arguments[1] = str(tmp_path / "absent.raw")
    assert wake_check.main(arguments) == 1
    assert "wake_ns" not in capsys.readouterr().out
