"""The whole-generator copies of the stand-in benches and the record of their comparison."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "blocks"))

import full_copy  # noqa: E402
import standin_record  # noqa: E402
from synthetic import SLOT, VDD, square, write_raw  # noqa: E402

CH0_BENCH = """* One channel on the stand-in clock
.include bench_clock.sp
.include standin_clock.sp
.include ../cells/jw_channel.sp
.include cosim/jw_seq.sp
.option klu
xseq clk500 rst_n en dclk bias_en rc_run cm_trk ring_go ready vddc 0 jw_seq
xclk clk2g rc_run trk0 trkb0 eq0 az0 azb0 lclk0 dclk vddc 0 ch0_clock
xch0 inp inn trk0 trkb0 eq0 az0 azb0 lclk0 vbn vbp vrl dout0 vdda 0 jw_channel
.end
"""

QUAD_BENCH = """* Four channels on the stand-in clock
.include bench_clock.sp
.include standin_clock.sp
.option klu
.param trun = 1n
xclk clk2g rc_run trk0 trk1 trk2 trk3 trkb0 trkb1 trkb2 trkb3 eq0 eq1 eq2 eq3 az0 az1 az2 az3
+ azb0 azb1 azb2 azb3 lclk0 lclk1 lclk2 lclk3 dclk vddc 0 quad_clock
cl0 dout0 0 20f
.end
"""


def test_single_channel_copy_runs_jw_clkgen_with_the_sequencers_release():
    text = full_copy.copy(CH0_BENCH, "benches/one.sp")
    assert "ch0_clock" not in text.replace("stand-in's ch0_clock", "")
    assert "clk2g rc_run cm_trk ring_go trk0 trk1" in text and text.count("jw_clkgen") >= 2
    assert ".include $ROOT/cells/jw_clkgen.sp" in text
    assert ".include $ROOT/benches/bench_clock.sp" in text
    assert ".include $ROOT/cells/jw_channel.sp" in text
    assert ".include $ROOT/benches/cosim/jw_seq.sp" in text
    assert "clclk3 lclk3 0 48f" in text
    # the sequencer's XSPICE sets trtol itself, and times cm_trk and ring_go
    assert "trtol=1" not in text and "vfgo" not in text
    assert text.startswith("* One channel on the stand-in clock (whole clock generator)\n")


def test_four_channel_copy_gets_its_release_and_trtol():
    text = full_copy.copy(QUAD_BENCH, "benches/four.sp")
    assert "quad_clock" not in text.replace("stand-in's quad_clock", "")
    assert ".option klu\n* trtol 1" in text and ".option trtol=1" in text
    assert "vfgo fgo 0 pwl(0 0 {trun+10n}" in text and "xfgp2 ring_go fgob vddc vddc" in text
    assert "lclk3 dclk vddc 0 jw_clkgen" in text
    assert "clclk1" not in text  # every channel's pins are in the bench already
    assert "cl0 dout0 0 20f" in text


def test_copy_refuses_what_it_cannot_turn():
    with pytest.raises(full_copy.CopyError, match="standin_clock"):
        full_copy.copy(CH0_BENCH.replace(".include standin_clock.sp\n", ""))
    with pytest.raises(full_copy.CopyError, match="2 ch0_clock"):
        full_copy.copy(CH0_BENCH.replace("xch0 inp", "xclk2 clk2g rc_run trk1 trkb1 eq1 az1 azb1 lclk1 dclk vddc 0 ch0_clock\nxch0 inp"))
    with pytest.raises(full_copy.CopyError, match="trun"):
        full_copy.copy(QUAD_BENCH.replace(".param trun = 1n\n", ""))


def test_project_benches_copy_and_main(tmp_path, capsys):
    for bench in ("cmp_memory", "th_hd3"):
        out = tmp_path / f"{bench}_full.sp"
        assert full_copy.main([str(ROOT / "benches" / f"{bench}.sp"), str(out)]) == 0
        assert "jw_clkgen" in out.read_text()
    assert full_copy.main([str(tmp_path / "absent.sp"), str(tmp_path / "x.sp")]) == 1
    assert "full_copy:" in capsys.readouterr().err


def channel_waves(az_delay=360e-12):
    cycles = 8
    time = np.arange(0, (4 * cycles + 40) * SLOT, 4e-12)
    first = 15e-12
    at = lambda slot, delay, k: first + (4 * k + slot) * SLOT + delay + 14e-9
    span = range(cycles)
    record = {"time": time}
    record["v(trk0)"] = square(time, [at(0, 100e-12, k) for k in span], [at(1, 330e-12, k) for k in span])
    record["v(lclk0)"] = square(time, [at(2, 40e-12, k) for k in span], [at(3, 30e-12, k) for k in span])
    record["v(eq0)"] = square(time, [at(2, 260e-12, k) for k in span], [at(4, 10e-12, k) for k in span])
    record["v(az0)"] = square(time, [at(3, az_delay, k) for k in span], [at(4, 45e-12, k) for k in span])
    return record


def test_record_from_run_folders(tmp_path):
    for side, bench, az in (("standin", "cmp_offset", 350e-12), ("full", "cmp_offset_full", 360e-12)):
        folder = tmp_path / side / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        write_raw(folder / f"{bench}.raw", channel_waves(az))
        (folder / "post.log").write_text("vos_mv = -0.0400\nvos_raw_mv = -0.0500\n")
    (tmp_path / "standin" / "netlists").mkdir()
    (tmp_path / "standin" / "netlists" / "jw_th.schematic.spice").write_text("")
    text = standin_record.record(tmp_path, ["signoff sim A", "signoff sim B"])
    assert "    signoff sim A" in text
    assert "from the schematics" in text
    line = next(row for row in text.splitlines() if row.startswith("az0_rise_ps"))
    assert line.split()[1:4] == ["350.0", "360.0", "-10.0"]
    line = next(row for row in text.splitlines() if row.startswith("lclk_az_ps"))
    assert line.split()[1:4] == ["320.0", "330.0", "-10.0"]
    line = next(row for row in text.splitlines() if row.startswith("nominal offset after auto-zero") and " tt " in row)
    assert line.split()[-3:] == ["-0.0400", "-0.0400", "+0.0000"]
    # what did not run is written down, never left out
    assert "ss_cold" in text and "no figure" in text
