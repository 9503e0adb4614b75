import os

import cpu_table


def make_run(folder, start, end, post=True):
    folder.mkdir(parents=True)
    for name, when in (("run.log.cmd", start), ("run.log", end - 5), ("post.log", end)):
        if name == "post.log" and not post:
            continue
        path = folder / name
        path.write_text("")
        os.utime(path, (when, when))


def test_minutes_add_up_per_bench(tmp_path):
    make_run(tmp_path / "macro" / "tt", 1000, 1000 + 600)
    make_run(tmp_path / "macro" / "ss_cold", 1000, 1000 + 1200)
    make_run(tmp_path / "clkgen" / "tt", 2000, 2000 + 90, post=False)
    rows = cpu_table.table(tmp_path)
    assert rows[0][0] == "clkgen" and rows[0][1] == 1 and abs(rows[0][2] - 85 / 60) < 1e-9
    assert rows[1] == ("macro", 2, 30.0)


def test_a_run_without_logs_fails(tmp_path, capsys):
    (tmp_path / "macro" / "tt").mkdir(parents=True)
    assert cpu_table.main([str(tmp_path)]) == 1
    assert "no run.log.cmd" in capsys.readouterr().err


def test_an_empty_folder_fails(tmp_path):
    assert cpu_table.main([str(tmp_path)]) == 1
