import math

import numpy as np
import pytest

import macro_check
import rawfile
from synthetic import Macro, write_raw

FREQUENCY = 2e9 * 435 / 512
AMPLITUDE = 0.018
LEVEL = 4.5e-3


def run(macro, amplitude=AMPLITUDE):
    return macro_check.check(macro.waves, macro_check.Tone(FREQUENCY, amplitude), 1.2, LEVEL)


def ready_time(macro):
    return macro.edges[40] + 60e-12


def test_clean_macro_has_no_miss_and_the_expected_count():
    macro = Macro(FREQUENCY, AMPLITUDE)
    result = run(macro)
    assert result.misses == 0
    assert result.judged == macro.expected_judged(LEVEL, ready_time(macro))
    assert 0.80 < result.judged / result.decisions < 0.88


def test_fit_recovers_gain_and_delay():
    # the delay is taken from the clk2g edge: 35 ps to the fall of trk and 40 ps more
    macro = Macro(FREQUENCY, AMPLITUDE, gain=0.8, delay=40e-12)
    result = run(macro)
    assert result.gain == pytest.approx(0.8, rel=1e-3)
    assert result.delay == pytest.approx(75e-12, abs=0.5e-12)
    assert max(abs(skew) for skew in result.skews) < 0.5e-12


def test_amplitude_twice_too_large_changes_the_judged_count():
    macro = Macro(FREQUENCY, AMPLITUDE)
    wrong = run(macro, amplitude=2 * AMPLITUDE)
    assert wrong.judged != macro.expected_judged(LEVEL, ready_time(macro))
    assert wrong.gain == pytest.approx(0.95 / 2, rel=1e-3)


def test_one_flipped_decision_is_one_miss():
    macro = Macro(FREQUENCY, AMPLITUDE)
    result = run(macro)
    word = next(word for word in result.words if abs(math.sin(2 * math.pi * FREQUENCY * (word.instants[1] + 20e-12))) > 0.5)
    time = macro.waves["time"]
    window = (time > word.capture - 300e-12) & (time < word.capture + 300e-12)
    macro.waves["v(dout1)"] = np.where(window, 1.2 - macro.waves["v(dout1)"], macro.waves["v(dout1)"])
    assert run(macro).misses == 1


def test_inverted_input_is_refused():
    # every decision follows the inverted held sample, which a free delay would otherwise absorb
    macro = Macro(FREQUENCY, AMPLITUDE, invert=True)
    with pytest.raises(macro_check.CheckError, match="ps from the fall of the trk lines"):
        run(macro)


@pytest.mark.parametrize("slot", [1, 3])
def test_dclk_in_the_wrong_slot_misses(slot):
    # a slot early, dout3 still holds the last word's decision; a slot late, dout0 holds the next one
    macro = Macro(FREQUENCY, AMPLITUDE, dclk_slot=slot, decide=350e-12)
    result = run(macro)
    assert result.misses > result.judged / 8


@pytest.mark.parametrize("trk_delay", [150e-12, 330e-12, 450e-12])
def test_a_latency_past_half_a_tone_period_is_one_common_delay(trk_delay):
    # trk falls up to 450 ps after its clock edge, as at the slow corner, which is more than half a
    # period of the tone; dclk and the decisions follow it
    macro = Macro(FREQUENCY, AMPLITUDE, trk_delay=trk_delay, dclk_delay=trk_delay + 70e-12,
                  decide=trk_delay + 150e-12)
    result = run(macro)
    assert result.misses == 0
    assert result.delay == pytest.approx(trk_delay + 20e-12, abs=0.5e-12)


@pytest.mark.parametrize("trk_delay", [150e-12, 330e-12, 450e-12])
def test_an_inverted_input_is_refused_at_any_latency(trk_delay):
    macro = Macro(FREQUENCY, AMPLITUDE, trk_delay=trk_delay, dclk_delay=trk_delay + 70e-12,
                  decide=trk_delay + 150e-12, invert=True)
    with pytest.raises(macro_check.CheckError, match="ps from the fall of the trk lines"):
        run(macro)


def test_a_channel_60_ps_late_misses():
    macro = Macro(FREQUENCY, AMPLITUDE, skews={1: 60e-12})
    result = run(macro)
    assert result.misses > 0
    assert result.delay == pytest.approx(55e-12 + 15e-12, abs=1e-12)
    assert result.skews[1] == pytest.approx(45e-12, abs=1e-12)
    assert result.skews[0] == pytest.approx(-15e-12, abs=1e-12)


def test_skews_in_both_orders_pick_the_same_worst():
    first = run(Macro(FREQUENCY, AMPLITUDE, skews={1: 3e-12, 2: -5e-12}))
    second = run(Macro(FREQUENCY, AMPLITUDE, skews={1: -5e-12, 2: 3e-12}))
    assert abs(macro_check.worst_skew(first.skews)) == pytest.approx(4.5e-12, abs=0.2e-12)
    assert abs(macro_check.worst_skew(second.skews)) == pytest.approx(4.5e-12, abs=0.2e-12)
    assert macro_check.worst_skew([3e-12, -4e-12, 0.0, 1e-12]) == -4e-12
    assert macro_check.worst_skew([-4e-12, 3e-12, 1e-12, 0.0]) == -4e-12


def test_dclk_on_a_changing_bit_is_a_miss():
    # decisions land 20 ps after dclk, inside the capture window
    macro = Macro(FREQUENCY, AMPLITUDE, decide=60e-12)
    result = run(macro)
    assert result.misses > 0
    assert any(None in word.bits for word in result.words)


def test_judging_level_is_inclusive_and_tight():
    macro = Macro(FREQUENCY, AMPLITUDE)
    result = run(macro)
    values = [abs(AMPLITUDE * math.sin(2 * math.pi * FREQUENCY * (instant + result.delay)))
              for word in result.words for instant in word.instants]
    assert result.judged == sum(value >= LEVEL for value in values)
    lower = macro_check.judge(result.words, macro_check.Tone(FREQUENCY, AMPLITUDE), result.gain, result.delay, LEVEL / 2)
    assert lower[0] > result.judged


def test_main_prints_figures_from_a_raw_file(tmp_path, capsys):
    macro = Macro(FREQUENCY, AMPLITUDE)
    write_raw(tmp_path / "macro.raw", macro.waves)
    code = macro_check.main(["--raw", str(tmp_path / "macro.raw"), "--frequency", str(FREQUENCY),
                             "--amplitude", str(AMPLITUDE), "--vdd", "1.2", "--min-decisions", "512"])
    printed = capsys.readouterr().out
    assert code == 0
    assert "misses = 0" in printed
    assert "skew_ps = 0.0" in printed
    assert f"judged = {macro.expected_judged(LEVEL, ready_time(macro))}" in printed


def test_too_few_judged_prints_no_miss_count(tmp_path, capsys):
    macro = Macro(FREQUENCY, AMPLITUDE, slots=400)
    write_raw(tmp_path / "macro.raw", macro.waves)
    code = macro_check.main(["--raw", str(tmp_path / "macro.raw"), "--frequency", str(FREQUENCY),
                             "--amplitude", str(AMPLITUDE), "--vdd", "1.2", "--min-decisions", "0"])
    assert code == 1
    assert "misses" not in capsys.readouterr().out


def test_missing_raw_file_fails(tmp_path, capsys):
    code = macro_check.main(["--raw", str(tmp_path / "absent.raw"), "--frequency", str(FREQUENCY),
                             "--amplitude", str(AMPLITUDE), "--vdd", "1.2"])
    assert code == 1
    assert "misses" not in capsys.readouterr().out


def test_garbled_raw_file_fails(tmp_path, capsys):
    macro = Macro(FREQUENCY, AMPLITUDE, slots=200)
    path = write_raw(tmp_path / "macro.raw", macro.waves)
    path.write_bytes(path.read_bytes()[:-1000])
    code = macro_check.main(["--raw", str(path), "--frequency", str(FREQUENCY),
                             "--amplitude", str(AMPLITUDE), "--vdd", "1.2"])
    assert code == 1
    assert "misses" not in capsys.readouterr().out


@pytest.mark.parametrize("trk_delay", [494e-12, 497e-12, 500e-12])
def test_a_lag_of_one_slot_keeps_every_channel_on_its_own_edge(trk_delay):
    # at 3 GS/s the trk lines fall about one slot after their edge; with channels 1 and 3 6 ps later
    # than 0 and 2, some falls come just before the next edge and some just after it
    macro = Macro(FREQUENCY, AMPLITUDE, trk_delay=trk_delay, dclk_delay=trk_delay + 70e-12,
                  decide=trk_delay + 150e-12, skews={1: 6e-12, 3: 6e-12})
    result = run(macro)
    assert result.misses == 0
    # the edge may be taken one slot later for every channel alike, with the delay one slot shorter
    slot = macro.edges[1] - macro.edges[0]
    error = (result.delay - (trk_delay + 3e-12 + 20e-12) + slot / 2) % slot - slot / 2
    assert error == pytest.approx(0, abs=1e-12)
    assert result.skews[1] - result.skews[0] == pytest.approx(6e-12, abs=0.5e-12)
    assert result.skews[3] - result.skews[2] == pytest.approx(6e-12, abs=0.5e-12)
