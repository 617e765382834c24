import pytest

from benches import crossings

TABLE = """\
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Spread of div_out's delay | at most 2 | 8.73 | ps | ss_cold | 8.73 | 8.73 | missed |
| Wrong-length divider periods | at most 0 | 0 | | ss_cold | 0 | 0 | met |
"""

LOG = """\
some ngspice chatter
wrong_periods = 0
delay_spread_ps = 8.73
note: not a figure = here
cpu_seconds = 1402.5
"""


def write_run(runs, name, status="0", times="1400.5 1.5 1450.0", commit="b15cb5d", table=TABLE, log=LOG):
    corner, bench = name.split(".")
    (runs / f"{name}.rc").write_text(status + "\n")
    (runs / f"{name}.time").write_text(times + "\n")
    (runs / f"{name}.commit").write_text(commit + "\n")
    (runs / f"{name}.log").write_text(f"{bench} {corner}: wrong_periods=0 and 2 more\nrow x, met\nNot a sign-off.\n")
    if table is not None:
        (runs / name / "spec").mkdir(parents=True)
        (runs / name / "spec/table.md").write_text(table)
    if log is not None:
        folder = runs / name / "spec" / bench / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "command.log").write_text(log)


def test_record_adds_user_and_system(tmp_path):
    write_run(tmp_path, "ss_cold.divider")
    done = crossings.record(tmp_path, "ss_cold.divider")
    assert done == {"status": 0, "cpu": 1402.0, "wall": 1450.0, "commit": "b15cb5d"}


@pytest.mark.parametrize("field, text", [("rc", "zero"), ("time", "1400.5 1.5"), ("commit", "not a commit")])
def test_garbled_record_fails(tmp_path, field, text):
    write_run(tmp_path, "ss_cold.divider")
    (tmp_path / f"ss_cold.divider.{field}").write_text(text)
    with pytest.raises(crossings.RunError):
        crossings.record(tmp_path, "ss_cold.divider")


def test_record_after_a_failed_exit(tmp_path):
    write_run(tmp_path, "ss_cold.divider", status="1", times="Command exited with non-zero status 1\n441.3 1.2 565.0")
    done = crossings.record(tmp_path, "ss_cold.divider")
    assert (done["status"], done["cpu"], done["wall"]) == (1, 442.5, 565.0)


def test_missing_record_fails(tmp_path):
    write_run(tmp_path, "ss_cold.divider")
    (tmp_path / "ss_cold.divider.rc").unlink()
    with pytest.raises(crossings.RunError, match="no record"):
        crossings.record(tmp_path, "ss_cold.divider")


def test_figures_in_printed_order(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(LOG)
    assert crossings.figures(path) == [("wrong_periods", "0"), ("delay_spread_ps", "8.73"), ("cpu_seconds", "1402.5")]


def test_rows_keep_the_status_of_each(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    found = crossings.rows(path)
    assert [(row["Worst"], row["Status"]) for row in found] == [("8.73", "missed"), ("0", "met")]


@pytest.mark.parametrize("text", ["", "no table here\n", TABLE + "| short | row |\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "table.md"
    path.write_text(text)
    with pytest.raises(crossings.RunError):
        crossings.rows(path)


def test_row_names_follow_the_include(tmp_path):
    (tmp_path / "base.toml").write_text('[[spec]]\nname = "divider_delay_spread"\nabout = "Spread of div_out\'s delay"\n')
    (tmp_path / "top.toml").write_text('include = "base.toml"\n[[spec]]\nname = "plain"\n')
    names = crossings.row_names(tmp_path / "top.toml", root=tmp_path)
    assert names == {"Spread of div_out's delay": "divider_delay_spread", "plain": "plain"}


def test_report_names_rows_and_cuts_repeated_lines(tmp_path):
    write_run(tmp_path, "ss_cold.divider")
    names = {"Spread of div_out's delay": "divider_delay_spread"}
    lines, error = crossings.run_report(tmp_path, "ss_cold", "divider", names)
    assert not error
    assert lines[0].startswith("ss_cold divider: exit 0, 1402 CPU s")
    assert "  row divider_delay_spread: missed, worst 8.73 ps (at most 2)" in lines
    assert "  printed: Not a sign-off." in lines
    assert not any("wrong_periods=0" in line or "row x" in line for line in lines)


MET = TABLE.replace("| missed |", "| met |")


def test_exit_with_a_missed_row_is_no_error(tmp_path):
    write_run(tmp_path, "ss_cold.vco", status="1")
    lines, error = crossings.run_report(tmp_path, "ss_cold", "vco", {})
    assert not error
    assert lines[0].startswith("ss_cold vco: exit 1")


@pytest.mark.parametrize("status, table, log", [("1", MET, LOG), ("0", None, LOG), ("0", TABLE, None),
                                                ("0", TABLE, "no figures\n"), ("2", None, None)])
def test_failed_run_is_an_error(tmp_path, status, table, log):
    write_run(tmp_path, "ss_cold.vco", status=status, table=table, log=log)
    lines, error = crossings.run_report(tmp_path, "ss_cold", "vco", {})
    assert error
    assert any(line.startswith("  error: ") for line in lines)


def test_missing_run_fails_the_table(tmp_path, capsys):
    write_run(tmp_path, "ss_cold.vco")
    assert crossings.main(["--runs", str(tmp_path), "--corners", "ss_cold", "ff_hot", "--benches", "vco"]) == 1
    assert "ff_hot.vco" in capsys.readouterr().err


def test_unknown_crossing_fails(tmp_path, capsys):
    write_run(tmp_path, "nocorner.vco")
    assert crossings.main(["--runs", str(tmp_path), "--corners", "nocorner", "--benches", "vco"]) == 1
    assert "nocorner" in capsys.readouterr().err


def test_summary_names_the_rows_not_met(tmp_path):
    write_run(tmp_path, "ss_cold.divider")
    names = {"Spread of div_out's delay": "divider_delay_spread"}
    assert crossings.summary(tmp_path, "ss_cold", "divider", names) == "1 missed, 1 met (divider_delay_spread 8.73 ps)"
    write_run(tmp_path, "ff_hot.divider", table=None)
    assert crossings.summary(tmp_path, "ff_hot", "divider", names) == "error"


def test_summary_of_a_row_without_a_value(tmp_path):
    table = TABLE.replace("| 8.73 | ps | ss_cold | 8.73 | 8.73 | missed |", "|  | ps |  |  |  | not measured |")
    write_run(tmp_path, "ss_cold.model", table=table)
    assert crossings.summary(tmp_path, "ss_cold", "model", {}).endswith("(Spread of div_out's delay not measured)")


def test_figures_of_a_run_under_its_conditions(tmp_path):
    write_run(tmp_path, "ss_cold.divider", log=None)
    folder = tmp_path / "ss_cold.divider/spec/divider/ss_cold_temp_-40.0_vdd_1.71"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(LOG)
    lines, error = crossings.run_report(tmp_path, "ss_cold", "divider", {})
    assert not error
    assert "  figures: wrong_periods = 0, delay_spread_ps = 8.73, cpu_seconds = 1402.5" in lines


def test_two_runs_of_one_bench_are_an_error(tmp_path):
    write_run(tmp_path, "ss_cold.divider")
    folder = tmp_path / "ss_cold.divider/spec/divider/ss_cold_temp_85.0_vdd_1.71"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(LOG)
    lines, error = crossings.run_report(tmp_path, "ss_cold", "divider", {})
    assert error
    assert any("2 runs of divider at ss_cold" in line for line in lines)
