import numpy as np
import pytest

import sleep_check
from synthetic import square, write_raw

ARGUMENTS = ["--running", "10e-9:20e-9", "--stopped", "40e-9:60e-9", "80e-9:100e-9",
             "--asleep", "25e-9:60e-9", "75e-9:100e-9", "--woken", "65e-9:70e-9"]


def record(stopped=(3e-6, 5e-6), split=0.25, ready_rises=(5e-9, 66e-9), ready_falls=(22e-9, 72e-9)):
    """Supply currents with known averages: 1 mA running, then the given currents with clocks stopped."""
    time = np.concatenate([np.arange(0, 30e-9, 5e-12), np.arange(30e-9, 101e-9, 1e-9)])
    total = np.where(time < 25e-9, 1e-3, 0.0)
    total = np.where((time >= 35e-9) & (time < 62e-9), stopped[0], total)
    total = np.where(time >= 62e-9, stopped[1], total)
    # a 2 ns ripple on the running current, which averages out over whole periods
    total = total + np.where(time < 25e-9, 0.2e-3 * np.sin(2 * np.pi * time / 2e-9), 0.0)
    return {"time": time, "v(ready)": square(time, list(ready_rises), list(ready_falls)),
            "i(vdda)": -(1 - split) * total, "i(vddc)": -split * total}


def run(tmp_path, capsys, waves):
    write_raw(tmp_path / "sleep.raw", waves)
    code = sleep_check.main(["--raw", str(tmp_path / "sleep.raw")] + ARGUMENTS)
    printed = capsys.readouterr().out
    return code, dict(line.split(" = ") for line in printed.splitlines())


def test_known_currents_and_ready(tmp_path, capsys):
    code, figures = run(tmp_path, capsys, record())
    assert code == 0
    assert float(figures["idd_run_ua"]) == pytest.approx(1000, rel=1e-3)
    assert float(figures["idd_stop0_ua"]) == pytest.approx(3.0, rel=1e-3)
    assert float(figures["idd_ua"]) == pytest.approx(5.0, rel=1e-3)
    assert float(figures["ready_sleep_v"]) == pytest.approx(0.0, abs=1e-9)
    assert float(figures["ready_woke"]) == pytest.approx(1.2, rel=1e-6)


@pytest.mark.parametrize("stopped", [(5e-6, 3e-6), (3e-6, 5e-6)])
def test_worst_stopped_window_in_both_orders(tmp_path, capsys, stopped):
    code, figures = run(tmp_path, capsys, record(stopped=stopped))
    assert code == 0
    assert float(figures["idd_ua"]) == pytest.approx(5.0, rel=1e-3)


def test_ready_high_in_a_sleep_is_seen(tmp_path, capsys):
    code, figures = run(tmp_path, capsys, record(ready_rises=(5e-9, 50e-9), ready_falls=(22e-9, 52e-9)))
    assert code == 0
    assert float(figures["ready_sleep_v"]) == pytest.approx(1.2, rel=1e-6)
    assert float(figures["ready_woke"]) == pytest.approx(0.0, abs=1e-9)


def test_both_supplies_count(tmp_path, capsys):
    code, figures = run(tmp_path, capsys, record(split=0.9))
    assert float(figures["idd_ua"]) == pytest.approx(5.0, rel=1e-3)


def test_missing_supply_fails(tmp_path, capsys):
    waves = record()
    del waves["i(vddc)"]
    code, figures = run(tmp_path, capsys, waves)
    assert code == 1
    assert "idd_ua" not in figures


def test_window_outside_the_run_fails(tmp_path, capsys):
    waves = {name: values[:-20] for name, values in record().items()}
    code, figures = run(tmp_path, capsys, waves)
    assert code == 1
    assert "idd_ua" not in figures


def test_garbled_raw_file_fails(tmp_path, capsys):
    path = write_raw(tmp_path / "sleep.raw", record())
    path.write_bytes(path.read_bytes()[:-3000])
    code = sleep_check.main(["--raw", str(path)] + ARGUMENTS)
    assert code == 1
    assert "idd_ua" not in capsys.readouterr().out
