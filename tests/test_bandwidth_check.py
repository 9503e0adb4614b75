import math

import numpy as np
import pytest

import bandwidth_check
from synthetic import write_raw

BASE = 0.5e9
TONES = [1, 2, 4, 6, 8, 10, 12, 14, 16, 18, 20, 24, 28]
ARGUMENTS = ["--base", str(BASE), "--tones", ",".join(map(str, TONES)), "--start", "4e-9", "--stop", "6e-9"]


def record(pole, delay=0.0, step=0.5e-12):
    """Source and held node of a single-pole channel with a known -3 dB frequency."""
    time = np.arange(4e-9, 6e-9 + step / 2, step)
    source = np.zeros_like(time)
    held = np.zeros_like(time)
    for number in TONES:
        frequency = number * BASE
        phase = math.pi * number * number / 13
        response = 1 / complex(1, frequency / pole)
        angle = 2 * math.pi * frequency * time + phase
        source += 5e-3 * np.sin(angle)
        held += 5e-3 * abs(response) * np.sin(angle + np.angle(response) - 2 * math.pi * frequency * delay)
    return {"time": time, "v(srcp)": 0.2 + source / 2, "v(srcn)": 0.2 - source / 2,
            "v(hp)": 0.2 + held / 2, "v(hn)": 0.2 - held / 2}


def run(tmp_path, capsys, waves):
    write_raw(tmp_path / "th_ac.raw", waves)
    code = bandwidth_check.main(["--raw", str(tmp_path / "th_ac.raw")] + ARGUMENTS)
    return code, capsys.readouterr().out


@pytest.mark.parametrize("pole", [3.3e9, 4.7e9, 6.2e9])
def test_single_pole_bandwidth(tmp_path, capsys, pole):
    code, printed = run(tmp_path, capsys, record(pole))
    assert code == 0
    value = float(printed.split("bw_ghz = ")[1])
    assert value == pytest.approx(pole / 1e9, rel=0.02)


def test_a_pure_delay_does_not_move_the_bandwidth(tmp_path, capsys):
    code, printed = run(tmp_path, capsys, record(5e9, delay=30e-12))
    assert code == 0
    assert float(printed.split("bw_ghz = ")[1]) == pytest.approx(5.0, rel=0.02)


def test_no_crossing_inside_the_grid_prints_no_figure(tmp_path, capsys):
    code, printed = run(tmp_path, capsys, record(40e9))
    assert code == 1
    assert "bw_ghz" not in printed


def test_missing_vector_fails(tmp_path, capsys):
    waves = record(5e9)
    del waves["v(hn)"]
    code, printed = run(tmp_path, capsys, waves)
    assert code == 1
    assert "bw_ghz" not in printed


def test_garbled_raw_file_fails(tmp_path, capsys):
    path = write_raw(tmp_path / "th_ac.raw", record(5e9))
    path.write_bytes(path.read_bytes()[:-5000])
    code = bandwidth_check.main(["--raw", str(path)] + ARGUMENTS)
    assert code == 1
    assert "bw_ghz" not in capsys.readouterr().out
