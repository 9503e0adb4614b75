import numpy as np
import pytest

import stress_check
from synthetic import write_raw

CELL = """.subckt pair in out clk vdd vss
* SWITCHES
xsw in gate out vss sg13_lv_nmos w=4u l=0.13u ng=2
xre vdd clk top
+ well sg13_lv_pmos w=2u l=0.13u  $ recharge
xcb top in cap_cmim w=16u l=16u
cw gate vss 1f
.ends pair
"""
PORTS = ["a", "b", "ck", "vdda", "0"]
TIME = np.linspace(0, 10e-9, 1001)


def pulse(centre, height, width=0.5e-9):
    return height * np.clip(1 - np.abs(TIME - centre) / width, 0, None)


def waves(**changes):
    """Nodes of one instance xu at rest, every device off and none above 0.2 V, plus the changes given."""
    rest = {"a": 0.2, "b": 0.2, "ck": 1.2, "vdda": 1.2, "xu.gate": 0.0, "xu.top": 1.2, "xu.well": 1.2}
    nodes = {"time": TIME}
    for name, level in rest.items():
        nodes[f"v({name})"] = level + changes.get(name.replace(".", "_"), 0) + 0 * TIME
    return nodes


def run(tmp_path, nodes, netlist=CELL, ports=PORTS, start="0", binary=True):
    raw = write_raw(tmp_path / "run.raw", nodes, binary)
    cell = tmp_path / "pair.sp"
    cell.write_text(netlist)
    return stress_check.main(["--raw", str(raw), "--instance", "xu", "--ports", *ports, "--start", start,
                              "--netlist", str(cell), "--cell", "pair"])


def printed(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}


def test_known_gate_drain_stress(tmp_path, capsys):
    # The switch's gate rises to 1.35 V while its drain dips to 0.05 V and its source stays at 0.2 V:
    # VGD 1.30 V, VGS 1.15 V, VDS 0.15 V.
    assert run(tmp_path, waves(xu_gate=pulse(4e-9, 1.35), a=pulse(4e-9, -0.15))) == 0
    figures = printed(capsys)
    assert figures["vterm_v"] == pytest.approx(1.30, abs=1e-3)
    assert figures["vterm_device"] == 0
    assert figures["vterm_pair"] == 1
    assert figures["vterm_ns"] == pytest.approx(4.0, abs=0.02)


def test_terminals_are_not_swapped(tmp_path, capsys):
    # Recharge PMOS: drain vdd at 1.2 V, gate clk at 1.0 V, source top lifted to 2.1 V.
    # VGS 1.1 V, VDS 0.9 V, VGD 0.2 V.
    assert run(tmp_path, waves(ck=-0.2, xu_top=pulse(3e-9, 0.9))) == 0
    figures = printed(capsys)
    assert figures["vterm_v"] == pytest.approx(1.1, abs=1e-3)
    assert figures["vterm_device"] == 1
    assert figures["vterm_pair"] == 0


@pytest.mark.parametrize("first, second", [(1.1, 1.25), (1.25, 1.1)])
def test_the_worst_of_two_devices_is_picked(tmp_path, capsys, first, second):
    # Switch drain-source from its source pulled down at 3 ns, recharge PMOS from its top plate at 7 ns.
    assert run(tmp_path, waves(b=pulse(3e-9, -first), xu_top=pulse(7e-9, -second))) == 0
    figures = printed(capsys)
    assert figures["vterm_v"] == pytest.approx(max(first, second), abs=1e-3)
    assert figures["vterm_device"] == (0 if first > second else 1)
    assert figures["vterm_ns"] == pytest.approx(3.0 if first > second else 7.0, abs=0.02)


def test_record_before_start_is_left_out(tmp_path, capsys):
    assert run(tmp_path, waves(b=pulse(3e-9, -1.25), xu_top=pulse(7e-9, -1.1)), start="5e-9") == 0
    assert printed(capsys)["vterm_v"] == pytest.approx(1.1, abs=1e-3)


def test_gate_bulk_counts_only_while_off(tmp_path, capsys):
    # Switch on: gate at 1.5 V, input and output at 0.4 V. Its gate-bulk 1.5 V is shielded by the channel.
    assert run(tmp_path, waves(xu_gate=1.5, a=0.2, b=0.2)) == 0
    figures = printed(capsys)
    assert figures["vterm_v"] == pytest.approx(1.1, abs=1e-3)
    assert figures["vterm_pair"] == 0

    # Input and output at 1.25 V put VGS at 0.25 V, under the threshold: off, so gate-bulk is judged.
    assert run(tmp_path, waves(xu_gate=1.5, a=1.05, b=1.05)) == 0
    figures = printed(capsys)
    assert figures["vterm_v"] == pytest.approx(1.5, abs=1e-3)
    assert figures["vterm_pair"] == 3


def test_pmos_off_rule_is_mirrored(tmp_path, capsys):
    # Recharge PMOS on: gate at 0, source and drain at 0.8 V, n-well at 2.0 V. Only VSG counts.
    assert run(tmp_path, waves(ck=-1.2, xu_top=-0.4, vdda=-0.4, xu_well=0.8)) == 0
    figures = printed(capsys)
    assert figures["vterm_v"] == pytest.approx(0.8, abs=1e-3)
    assert figures["vterm_device"] == 1
    assert figures["vterm_pair"] == 0

    # Off with VSG 0.1 V: gate at 0.9 V, source and drain at 1.0 V, n-well at 2.2 V.
    assert run(tmp_path, waves(ck=-0.3, xu_top=-0.2, vdda=-0.2, xu_well=1.0)) == 0
    figures = printed(capsys)
    assert figures["vterm_v"] == pytest.approx(1.3, abs=1e-3)
    assert figures["vterm_device"] == 1
    assert figures["vterm_pair"] == 3


def test_ascii_raw_file(tmp_path, capsys):
    assert run(tmp_path, waves(xu_gate=pulse(4e-9, 1.35), a=pulse(4e-9, -0.15)), binary=False) == 0
    assert printed(capsys)["vterm_v"] == pytest.approx(1.30, abs=1e-3)


def test_missing_vector_fails(tmp_path, capsys):
    nodes = waves()
    del nodes["v(xu.gate)"]
    assert run(tmp_path, nodes) == 1
    assert "vterm_v" not in capsys.readouterr().out


def test_garbled_and_missing_raw_files_fail(tmp_path, capsys):
    assert run(tmp_path, waves()) == 0
    raw = tmp_path / "run.raw"
    raw.write_bytes(raw.read_bytes()[:-200])
    cell = tmp_path / "pair.sp"
    arguments = ["--instance", "xu", "--ports", *PORTS, "--netlist", str(cell), "--cell", "pair"]
    capsys.readouterr()
    assert stress_check.main(["--raw", str(raw), *arguments]) == 1
    assert stress_check.main(["--raw", str(tmp_path / "absent.raw"), *arguments]) == 1
    assert "vterm_v" not in capsys.readouterr().out


@pytest.mark.parametrize("line", [
    "xsw in gate out sg13_lv_nmos w=4u l=0.13u",
    "xsw in gate out vss sg13_odd_nmos w=4u",
    "vbad in vss 1",
])
def test_device_line_that_cannot_be_read_fails(tmp_path, capsys, line):
    netlist = CELL.replace("xsw in gate out vss sg13_lv_nmos w=4u l=0.13u ng=2", line)
    assert run(tmp_path, waves(), netlist=netlist) == 1
    assert "vterm_v" not in capsys.readouterr().out


def test_wrong_port_count_and_late_start_fail(tmp_path, capsys):
    assert run(tmp_path, waves(), ports=PORTS[:-1]) == 1
    assert run(tmp_path, waves(), start="20e-9") == 1
    assert "vterm_v" not in capsys.readouterr().out
