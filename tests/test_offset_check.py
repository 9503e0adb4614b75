import numpy as np
import pytest

import offset_check
from synthetic import SLOT, VDD, square, write_raw

CYCLE = 4 * SLOT


def search(gain=3.2, pedestal=0.8e-3, injection=2e-3, latch_offset=-3e-3, error=0.0, preamp_gain=4.0,
           preamp_offset=5e-3, cycles=18, first=10e-3, stuck=None):
    """An ideal channel under the bench's halving search, as the raw file would show it."""
    time = np.arange(0, (cycles + 1) * CYCLE, 1e-12)
    starts = 200e-12 + CYCLE * np.arange(cycles)
    vd = np.zeros_like(time)
    held = np.zeros_like(time)
    latch = np.zeros_like(time)
    preamp = np.full_like(time, preamp_gain * preamp_offset)
    value, step = 0.0, first
    ups, downs = [], []
    for start in starts:
        sample, change = start + SLOT, start + 3 * SLOT
        after = time >= sample
        held = np.where(after, value + pedestal, held)
        level = gain * (value + pedestal) + injection + error
        latch = np.where(time >= start, injection, latch)
        latch = np.where(after, level, latch)
        latch = np.where(time >= change + SLOT / 2, 0.0, latch)
        preamp = np.where(after, preamp_gain * (value + pedestal + preamp_offset), preamp)
        preamp = np.where(time >= change, preamp_gain * preamp_offset, preamp)
        decision = level + latch_offset > 0 if stuck is None else stuck
        (ups if decision else downs).append(start + 2 * SLOT + 150e-12)
        value -= step if decision else -step
        step /= 2
        vd = np.where(time >= change, value, vd)
    return {"time": time, "v(vd)": vd, "v(inp)": 0.2 + vd / 2, "v(inn)": 0.2 - vd / 2,
            "v(hp)": 0.2 + held / 2, "v(hn)": 0.2 - held / 2, "v(xp)": 0.8 + latch / 2, "v(xn)": 0.8 - latch / 2,
            "v(ap)": 0.8 + preamp / 2, "v(an)": 0.8 - preamp / 2,
            "v(trk0)": square(time, starts + SLOT / 2, starts + SLOT),
            "v(lclk0)": square(time, starts + 2 * SLOT, starts + 3 * SLOT),
            "v(az0)": square(time, starts - SLOT / 2, starts),
            "v(dout0)": square(time, ups, downs)}


def expected(gain=3.2, pedestal=0.8e-3, injection=2e-3, latch_offset=-3e-3, error=0.0):
    return pedestal + (injection + latch_offset + error) / gain


def test_offset_and_terms_of_a_known_channel():
    found = offset_check.terms(search(), VDD, 0.0)
    assert found["vos"] == pytest.approx(expected(), abs=5e-6)
    assert found["av"] == pytest.approx(3.2, rel=1e-3)
    assert found["v_ped"] == pytest.approx(0.8e-3, abs=1e-6)
    assert found["dq_step"] == pytest.approx(2e-3, abs=1e-6)
    assert found["vol"] == pytest.approx(-3e-3, abs=0.05e-3)
    assert found["law_err"] == pytest.approx(0.0, abs=0.02e-3)
    assert found["vos_raw"] == pytest.approx(5e-3 + expected(), abs=0.02e-3)


def test_unexplained_latch_input_shows_as_law_error():
    found = offset_check.terms(search(error=0.64e-3), VDD, 0.0)
    assert found["vos"] == pytest.approx(expected(error=0.64e-3), abs=5e-6)
    assert found["law_err"] == pytest.approx(0.64e-3 / 3.2, abs=0.02e-3)


def test_twice_the_gain_halves_the_latch_terms():
    one = offset_check.terms(search(gain=3.2), VDD, 0.0)
    two = offset_check.terms(search(gain=6.4), VDD, 0.0)
    assert two["av"] == pytest.approx(2 * one["av"], rel=1e-3)
    assert two["vos"] - 0.8e-3 == pytest.approx((one["vos"] - 0.8e-3) / 2, abs=5e-6)


def test_pedestal_sign_follows_the_hold_nodes():
    plus = offset_check.terms(search(pedestal=1e-3), VDD, 0.0)
    minus = offset_check.terms(search(pedestal=-1e-3), VDD, 0.0)
    assert plus["v_ped"] == pytest.approx(1e-3, abs=1e-6)
    assert minus["v_ped"] == pytest.approx(-1e-3, abs=1e-6)


@pytest.mark.parametrize("stuck", [True, False])
def test_a_stuck_decision_gives_no_offset(stuck):
    with pytest.raises(offset_check.CheckError, match="never crossed the trip point"):
        offset_check.terms(search(stuck=stuck), VDD, 0.0)


def test_a_trip_point_beyond_the_search_range_gives_no_offset():
    # 30 mV of offset against a search that reaches 20 mV
    with pytest.raises(offset_check.CheckError, match="never crossed the trip point"):
        offset_check.terms(search(pedestal=30e-3), VDD, 0.0)


def test_a_search_that_ends_outside_its_bracket_is_refused():
    waves = search()
    waves["v(vd)"] = waves["v(vd)"] + np.where(waves["time"] > waves["time"][-1] - 100e-12, 1e-3, 0.0)
    with pytest.raises(offset_check.CheckError, match="outside the trip bracket"):
        offset_check.terms(waves, VDD, 0.0)


def test_inverted_latch_inputs_are_refused():
    waves = search()
    waves["v(xp)"], waves["v(xn)"] = waves["v(xn)"], waves["v(xp)"]
    with pytest.raises(offset_check.CheckError, match="against the input"):
        offset_check.terms(waves, VDD, 0.0)


def test_too_short_a_search_is_refused():
    with pytest.raises(offset_check.CheckError, match="too few"):
        offset_check.terms(search(cycles=6), VDD, 0.0)


def test_main_and_broken_files(tmp_path, capsys):
    path = write_raw(tmp_path / "cmp_offset.raw", search())
    assert offset_check.main(["--raw", str(path), "--start", "0", "--capacitance", "454e-15", "--vdd", "1.2"]) == 0
    printed = capsys.readouterr().out
    assert f"vos_mv = {expected() * 1e3:.4f}"[:14] in printed
    assert "dq_fc = 0.90800" in printed
    path.write_bytes(path.read_bytes()[:-64])
    assert offset_check.main(["--raw", str(path), "--start", "0", "--capacitance", "454e-15", "--vdd", "1.2"]) == 1
    assert offset_check.main(["--raw", str(tmp_path / "absent.raw"), "--start", "0", "--capacitance", "1e-15",
                              "--vdd", "1.2"]) == 1
    assert "vos_mv" not in capsys.readouterr().out
