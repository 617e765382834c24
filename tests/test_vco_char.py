from pathlib import Path

from benches import vco_char


def echo_part(work, header, netlist, vdd, points, skip_ns, count_ns):
    return [(Path(work).name, band, volts) for band, volts in points]


def test_points_shared_out_and_gathered_in_order(monkeypatch, tmp_path):
    monkeypatch.setattr(vco_char, "simulate_part", echo_part)
    points = [(band, 0.1 * band) for band in (40, 7, 63, 0, 12, 33, 21)]
    tables = vco_char.simulate(tmp_path, "header", "netlist", 1.8, points, processes=3)
    assert [(band, volts) for _, band, volts in tables] == points
    assert {folder for folder, _, _ in tables} == {"part0", "part1", "part2"}


def test_one_process_runs_in_the_folder_itself(monkeypatch, tmp_path):
    monkeypatch.setattr(vco_char, "simulate_part", echo_part)
    tables = vco_char.simulate(tmp_path, "header", "netlist", 1.8, [(5, 0.5), (6, 0.6)])
    assert [folder for folder, _, _ in tables] == [tmp_path.name] * 2


def test_more_processes_than_points(monkeypatch, tmp_path):
    monkeypatch.setattr(vco_char, "simulate_part", echo_part)
    tables = vco_char.simulate(tmp_path, "header", "netlist", 1.8, [(5, 0.5), (6, 0.6)], processes=4)
    assert [(band, volts) for _, band, volts in tables] == [(5, 0.5), (6, 0.6)]
