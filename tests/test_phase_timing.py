import numpy as np
import pytest

import phase_timing
from synthetic import SLOT, VDD, square, write_raw

CYCLES = 6
FIRST = 100e-12  # clk2g's first rising edge at vdd/2
# channel 0's edges, after the clk2g edge that starts the named slot (slot 0: the channel tracks)
TRK_FALL = (1, 330e-12)     # the sampling edge ends slot 0
LCLK = ((2, 40e-12), (3, 30e-12))
EQ = ((2, 260e-12), (4, 10e-12))
AZ = ((3, 360e-12), (4, 45e-12))


def at(slot, delay, cycle):
    return FIRST + (4 * cycle + slot) * SLOT + delay


def waves(lclk=LCLK, eq=EQ, az=AZ, cycles=CYCLES, clock=True):
    """Channel 0's lines with known edges, the first sampling edge at slot 1 of cycle 0."""
    time = np.arange(0, (4 * cycles + 8) * SLOT, 2e-12)
    edges = FIRST + SLOT * np.arange(4 * cycles + 8)
    record = {"time": time}
    if clock:
        record["v(clk2g)"] = square(time, edges, edges + SLOT / 2)
    span = range(cycles + 1)
    record["v(trk0)"] = square(time, [at(0, 100e-12, k) for k in span], [at(*TRK_FALL, k) for k in span])
    for name, (rise, fall) in (("lclk0", lclk), ("eq0", eq), ("az0", az)):
        record[f"v({name})"] = square(time, [at(*rise, k) for k in span], [at(*fall, k) for k in span])
    return record


def test_known_answer():
    lclk_az, eq_az = phase_timing.storage_window(waves(), VDD, 0.0)
    assert lclk_az == pytest.approx(SLOT * 0 + 360e-12 - 30e-12, abs=1e-13)
    assert eq_az == pytest.approx(SLOT + 360e-12 - 260e-12, abs=1e-13)


def test_edges_against_the_clock():
    record = waves()
    clock = phase_timing.clock_edges(record, VDD)
    delays = phase_timing.edge_delays(record, VDD, 0.0, clock)
    assert delays["trk0_fall_ps"] == pytest.approx(330e-12, abs=1e-13)
    assert delays["lclk0_rise_ps"] == pytest.approx(40e-12, abs=1e-13)
    assert delays["lclk0_fall_ps"] == pytest.approx(30e-12, abs=1e-13)
    assert delays["eq0_rise_ps"] == pytest.approx(260e-12, abs=1e-13)
    assert delays["az0_rise_ps"] == pytest.approx(360e-12, abs=1e-13)
    assert delays["az0_fall_ps"] == pytest.approx(45e-12, abs=1e-13)


def test_clock_placed_as_bench_clock_puts_it():
    """A deck that does not write clk2g: its edges come from the period and bench_clock's 15 ps."""
    record = waves(clock=False)
    clock = phase_timing.clock_edges(record, VDD, period=SLOT, delay=FIRST - 15e-12)
    assert clock[0] == pytest.approx(FIRST)
    delays = phase_timing.edge_delays(record, VDD, 0.0, clock)
    assert delays["az0_rise_ps"] == pytest.approx(360e-12, abs=1e-13)
    with pytest.raises(phase_timing.CheckError):
        phase_timing.clock_edges(record, VDD)


def test_swapped_edge_gives_a_negative_interval():
    """az rising before the latch clock falls: the latch is still deciding when az stores."""
    lclk_az, _ = phase_timing.storage_window(waves(az=((2, 480e-12), (4, 45e-12))), VDD, 0.0)
    assert lclk_az == pytest.approx(480e-12 - SLOT - 30e-12, abs=1e-13)
    assert lclk_az < 0
    _, eq_az = phase_timing.storage_window(waves(eq=((3, 400e-12), (4, 10e-12))), VDD, 0.0)
    assert eq_az == pytest.approx(-40e-12, abs=1e-13)


def test_eq_that_dips_counts_from_its_last_rise():
    record = waves()
    time = record["time"]
    for k in range(CYCLES + 1):
        dip = (time > at(3, 100e-12, k)) & (time < at(3, 140e-12, k))
        record["v(eq0)"] = np.where(dip, 0.0, record["v(eq0)"])
    _, eq_az = phase_timing.storage_window(record, VDD, 0.0)
    assert eq_az == pytest.approx(360e-12 - 140e-12, abs=3e-12)


def test_missing_pulse_or_signal_gives_no_figure():
    record = waves()
    time = record["time"]
    gone = (time > at(3, 0, 2)) & (time < at(4, 100e-12, 2))
    record["v(az0)"] = np.where(gone, 0.0, record["v(az0)"])
    with pytest.raises(phase_timing.CheckError, match="az rising"):
        phase_timing.storage_window(record, VDD, 0.0)
    record = waves()
    del record["v(eq0)"]
    with pytest.raises(phase_timing.rawfile.RawError):
        phase_timing.storage_window(record, VDD, 0.0)
    with pytest.raises(phase_timing.CheckError, match="cycles"):
        phase_timing.storage_window(waves(), VDD, 0.0, cycles=CYCLES + 5)


def test_main_from_raw_and_failures(tmp_path, capsys):
    record = waves()
    record["v(rc_run)"] = square(record["time"], [50e-12], [])
    path = write_raw(tmp_path / "clkgen.raw", record)
    assert phase_timing.main(["--raw", str(path), "--vdd", "1.2", "--cycles", "4", "--edges"]) == 0
    out = capsys.readouterr().out
    assert "lclk_az_ps = 330.0" in out
    assert "eq_az_ps = 600.0" in out
    assert "az0_rise_ps = 360.0" in out
    assert phase_timing.main(["--raw", str(path), "--vdd", "1.2", "--skip", "40"]) == 1
    del record["v(az0)"]
    write_raw(path, record)
    assert phase_timing.main(["--raw", str(path), "--vdd", "1.2"]) == 1
    assert phase_timing.main(["--raw", str(tmp_path / "absent.raw"), "--vdd", "1.2"]) == 1
    assert "lclk_az_ps" not in capsys.readouterr().out
