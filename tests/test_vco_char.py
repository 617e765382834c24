from pathlib import Path

import pytest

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


def parents(folder, soalo="cw_tankp tankp vss 6f ; a\ncw_tankn tankn vss 5f ; b\n",
            divider="Cw_tankp clkp vss 8f\nCw_tankn clkn vss 0.009p\n"):
    (folder / "soalo.spice").write_text(soalo)
    (folder / "divider.spice").write_text(divider)
    return folder


def test_parent_tank_wires_add_by_side(tmp_path):
    tankp, tankn = vco_char.parent_tank_wires(parents(tmp_path))
    assert tankp == pytest.approx(14e-15) and tankn == pytest.approx(14e-15)
    tankp, tankn = vco_char.parent_tank_wires(parents(tmp_path, divider="Cw_tankp clkp vss 2f\nCw_tankn clkn vss 30f\n"))
    assert (tankp, tankn) == (pytest.approx(8e-15), pytest.approx(35e-15))


def test_parent_tank_wires_of_the_project():
    tankp, tankn = vco_char.parent_tank_wires()
    assert 5e-15 < tankp < 100e-15 and tankn == pytest.approx(tankp)


@pytest.mark.parametrize("soalo, divider", [
    ("cw_tankp tankp vss 6f\n", "Cw_tankp clkp vss 8f\nCw_tankn clkn vss 8f\n"),
    ("cw_tankp tankp vss 6f\ncw_tankn tankn vss 6f\n", "Cw_tankp clkp vss 8f\nCw_tankn clkn vss eightf\n"),
    ("cw_tankp tankp vss 6f\ncw_tankn tankn vss 6f\ncw_tankn tankn vss 6f\n", "Cw_tankp clkp vss 8f\nCw_tankn clkn vss 8f\n"),
    ("cw_tankp tankp vss 6u\ncw_tankn tankn vss 6f\n", "Cw_tankp clkp vss 8f\nCw_tankn clkn vss 8f\n"),
])
def test_parent_tank_wires_fail_on_a_missing_or_garbled_line(tmp_path, soalo, divider):
    with pytest.raises(vco_char.CharacterisationError):
        vco_char.parent_tank_wires(parents(tmp_path, soalo, divider))


def test_parent_tank_wires_fail_without_a_parent(tmp_path):
    (tmp_path / "soalo.spice").write_text("cw_tankp tankp vss 6f\ncw_tankn tankn vss 6f\n")
    with pytest.raises(vco_char.CharacterisationError):
        vco_char.parent_tank_wires(tmp_path)


def test_the_deck_loads_the_tank_as_the_chip_does():
    lines = vco_char.circuit("header", "netlist", 1.71)
    assert any(line.split()[-1] == "div_retime" and line.split()[3:5] == ["tankp", "tankn"] for line in lines)
    wires = [line for line in lines if line.startswith("cwparent")]
    assert len(wires) == 2 and {line.split()[1] for line in wires} == {"tankp", "tankn"}
    assert "vdd vdd 0 1.7100" in lines and "ven en 0 1.7100" in lines
