import pytest

from pemtick import cpu


def fake_process(proc, pid, name, parent, user_ticks, system_ticks):
    folder = proc / str(pid)
    folder.mkdir(parents=True)
    fields = ["S", str(parent)] + ["0"] * 9 + [str(user_ticks), str(system_ticks)] + ["0"] * 10
    (folder / "stat").write_text(f"{pid} ({name}) " + " ".join(fields) + "\n")


def test_ancestor_cpu_counts_user_and_system_of_the_simulator(tmp_path):
    fake_process(tmp_path, 40, "ngspice", 7, 1500, 300)
    fake_process(tmp_path, 41, "sh", 40, 1, 1)
    fake_process(tmp_path, 42, "python3", 41, 2, 2)
    assert cpu.ancestor_cpu_seconds(42, proc=tmp_path) == pytest.approx(18.0)


def test_ancestor_cpu_takes_the_nearest_simulator(tmp_path):
    fake_process(tmp_path, 40, "ngspice", 7, 6000, 0)
    fake_process(tmp_path, 41, "ngspice", 40, 100, 20)
    fake_process(tmp_path, 42, "python3", 41, 0, 0)
    assert cpu.ancestor_cpu_seconds(42, proc=tmp_path) == pytest.approx(1.2)


def test_no_simulator_above_fails(tmp_path):
    fake_process(tmp_path, 42, "python3", 1, 0, 0)
    with pytest.raises(LookupError):
        cpu.ancestor_cpu_seconds(42, proc=tmp_path)


def test_garbled_stat_fails(tmp_path):
    (tmp_path / "42").mkdir()
    (tmp_path / "42" / "stat").write_text("42 python3 S\n")
    with pytest.raises(ValueError):
        cpu.ancestor_cpu_seconds(42, proc=tmp_path)


def test_missing_process_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        cpu.ancestor_cpu_seconds(42, proc=tmp_path)


def write_log(folder, relative, text):
    path = folder / "spec" / relative
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_table_reads_the_last_figure_of_each_run(tmp_path, capsys):
    write_log(tmp_path, "ring/tt/run.log", "f_max_ghz = 5.8\ncpu_minutes = 3.250\n")
    write_log(tmp_path, "loop/ss/command.log", "cpu_minutes = 1.0\ncpu_minutes = 61.5\n")
    rows = cpu.run_table(tmp_path)
    assert sorted(rows) == [("loop", "ss", 61.5), ("ring", "tt", 3.25)]
    assert cpu.print_table(tmp_path) == 0
    assert "64.75" in capsys.readouterr().out


def test_table_lists_a_run_without_cpu(tmp_path, capsys):
    write_log(tmp_path, "ring/tt/run.log", "cpu_minutes = 3.0\n")
    write_log(tmp_path, "p2d/tt/sample3/run.log", "offset_ps = 0\n")
    assert cpu.run_table(tmp_path)[0] == ("p2d", "tt/sample3", None)
    cpu.print_table(tmp_path)
    assert "runs that printed no CPU time: p2d tt/sample3" in capsys.readouterr().out


def test_table_fails_on_an_empty_folder(tmp_path):
    with pytest.raises(LookupError):
        cpu.run_table(tmp_path)
