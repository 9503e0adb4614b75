import math

import numpy as np
import pytest

import hd3_check
from synthetic import SLOT, square, write_raw

CYCLES, SAMPLES = 217, 64


def tone(cubic, samples=SAMPLES, cycles=CYCLES):
    phase = 2 * math.pi * cycles * np.arange(samples) / samples + 0.3
    x = 0.1 * np.sin(phase)
    return x + cubic * x ** 3


@pytest.mark.parametrize("cycles, samples", [(217, 64), (109, 32), (55, 16)])
def test_known_hd3(cycles, samples):
    # x + c x^3 at peak a: HD3 = (c a^3 / 4) / (a + 3 c a^3 / 4)
    cubic = -2.0
    expected = 20 * math.log10(abs(cubic * 0.1 ** 3 / 4) / (0.1 + 3 * cubic * 0.1 ** 3 / 4))
    assert hd3_check.hd3(tone(cubic, samples, cycles), cycles) == pytest.approx(expected, abs=0.01)


def test_twice_the_cubic_term_is_about_six_db_more():
    step = hd3_check.hd3(tone(-4.0), CYCLES) - hd3_check.hd3(tone(-2.0), CYCLES)
    assert step == pytest.approx(20 * math.log10(0.001 / 0.097 / (0.0005 / 0.0985)), abs=0.01)


def test_second_harmonic_does_not_count():
    x = tone(-2.0)
    phase = 2 * math.pi * CYCLES * np.arange(SAMPLES) / SAMPLES + 0.3
    assert hd3_check.hd3(x + 0.01 * np.cos(2 * phase), CYCLES) == pytest.approx(hd3_check.hd3(x, CYCLES), abs=0.01)


def test_incoherent_record_is_refused():
    with pytest.raises(hd3_check.CheckError):
        hd3_check.hd3(tone(-2.0, cycles=16), 16)


def record(tmp_path, cubic):
    time = np.arange(0, 140e-9, 5e-12)
    edges = 100e-12 + SLOT * np.arange(int(140e-9 / SLOT))
    falls = edges[4::4]
    held = np.zeros_like(time)
    frequency = 500e6 * CYCLES / SAMPLES
    for instant in falls:
        x = 0.1 * math.sin(2 * math.pi * frequency * instant)
        held = np.where(time >= instant, 0.83 * (x + cubic * x ** 3), held)
    waves = {"time": time, "v(clk2g)": square(time, edges, edges + SLOT / 2),
             "v(trk0)": square(time, falls - SLOT / 2, falls), "v(op0)": 0.8 + held / 2,
             "v(on0)": 0.8 - held / 2, "v(ready)": square(time, [1e-9], [])}
    return write_raw(tmp_path / "th_hd3.raw", waves)


def test_main_from_a_raw_file(tmp_path, capsys):
    path = record(tmp_path, -2.0)
    code = hd3_check.main(["--raw", str(path), "--cycles", str(CYCLES), "--samples", str(SAMPLES), "--vdd", "1.2"])
    printed = capsys.readouterr().out
    assert code == 0
    value = float(printed.split("hd3_dbc = ")[1])
    assert value == pytest.approx(20 * math.log10(2 * 0.001 / 4 / (0.1 - 1.5 * 0.001)), abs=0.3)


def test_short_record_fails(tmp_path, capsys):
    path = record(tmp_path, -2.0)
    code = hd3_check.main(["--raw", str(path), "--cycles", str(CYCLES), "--samples", "128", "--vdd", "1.2"])
    assert code == 1
    assert "hd3_dbc" not in capsys.readouterr().out


def test_missing_and_garbled_raw_fail(tmp_path, capsys):
    assert hd3_check.main(["--raw", str(tmp_path / "absent.raw"), "--cycles", "217", "--samples", "64", "--vdd", "1.2"]) == 1
    path = record(tmp_path, -2.0)
    path.write_bytes(path.read_bytes()[:-100])
    assert hd3_check.main(["--raw", str(path), "--cycles", "217", "--samples", "64", "--vdd", "1.2"]) == 1
    assert "hd3_dbc" not in capsys.readouterr().out


def test_skipped_edges_start_the_record_later(tmp_path, capsys):
    # skipping one edge starts the record a sample later, which shifts the tone's phase only
    path = record(tmp_path, -2.0)
    waves = hd3_check.rawfile.read(path)
    whole = hd3_check.held_record(waves, 0, 1.2, 1e-9, SAMPLES)
    later = hd3_check.held_record(waves, 0, 1.2, 1e-9, SAMPLES, skip=1)
    assert np.allclose(later[:-1], whole[1:])
    assert hd3_check.hd3(later, CYCLES) == pytest.approx(hd3_check.hd3(whole, CYCLES), abs=0.01)
