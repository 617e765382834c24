import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import bias_current  # noqa: E402
import current_limits  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LEF = CASES / "current_limits.lef"


def limits():
    return current_limits.read_limits(LEF)


def test_limits_read_from_the_lef():
    table = limits()
    assert table["via2"] == ("CUT", pytest.approx(0.48))
    assert table["via"] == ("CUT", pytest.approx(0.29))
    assert table["met2"] == ("ROUTING", pytest.approx(2.8))
    assert table["met3"] == ("ROUTING", pytest.approx(6.8))
    assert "li1" not in table


def test_path_just_inside_its_limit_passes():
    budget = current_limits.Budget(limits())
    budget.add("tail riser", "via2", 0.95, 2)
    budget.add("tail riser", "met2", 1.0, 0.4)
    ratio, path, layer, _, _ = budget.check()
    assert ratio == pytest.approx(0.95 / 0.96)
    assert (path, layer) == ("tail riser", "via2")


def test_the_same_path_one_cut_short_fails():
    budget = current_limits.Budget(limits())
    budget.add("tail riser", "via2", 0.95, 1)
    with pytest.raises(current_limits.CurrentError, match="tail riser: 0.950 mA in 1 cuts of via2, 1.98"):
        budget.check()


def test_width_under_its_limit_fails():
    budget = current_limits.Budget(limits())
    budget.add("vss strap", "met2", 1.7, 0.6)
    with pytest.raises(current_limits.CurrentError, match="vss strap"):
        budget.check()


def test_worst_is_found_in_either_order():
    for order in ((0.1, 0.2), (0.2, 0.1)):
        budget = current_limits.Budget(limits())
        for index, current in enumerate(order):
            budget.add(f"path {index}", "via1", current, 1)
        assert budget.check()[3] == pytest.approx(0.2)


def test_layer_without_a_limit_fails():
    budget = current_limits.Budget(limits())
    with pytest.raises(current_limits.CurrentError, match="no DC limit for met4"):
        budget.add("clock plate", "met4", 0.1, 1.0)
    with pytest.raises(current_limits.CurrentError, match="cuts"):
        budget.add("half a cut", "via2", 0.1, 0.5)


def test_missing_or_garbled_lef_fails(tmp_path):
    with pytest.raises(current_limits.CurrentError, match="no technology LEF"):
        current_limits.read_limits(tmp_path / "nokit.tlef")
    garbled = tmp_path / "garbled.lef"
    garbled.write_text(LEF.read_text().replace("AVERAGE 0.48", "AVERAGE 0,48"))
    with pytest.raises(current_limits.CurrentError, match="via2"):
        current_limits.read_limits(garbled)


def test_mirror_ratio_from_the_schematic():
    schematic = CASES / "current_mirror.spice"
    assert current_limits.mirror_ratio(schematic, "xib", "xt1") == pytest.approx(10)
    assert current_limits.mirror_ratio(schematic, "xib", "xt2") == pytest.approx(6)
    assert current_limits.mirror_ratio(schematic, "xt1", "xib") == pytest.approx(0.1)
    with pytest.raises(current_limits.CurrentError, match="missing"):
        current_limits.mirror_ratio(schematic, "xib", "xt3")


def test_bias_table_read():
    rows = bias_current.read(CASES / "bias_current.txt")
    assert max(row[4] for row in rows) == pytest.approx(32.5)
    assert rows[1][:4] == ("ss", "low", 85.0, 1.89)


def test_garbled_or_empty_bias_table_fails(tmp_path):
    table = tmp_path / "bias.txt"
    table.write_text((CASES / "bias_current.txt").read_text().replace("32.50", "32.5 uA"))
    with pytest.raises(ValueError, match="unreadable"):
        bias_current.read(table)
    table.write_text("process passives temp vdd ib_cml_ua\n")
    with pytest.raises(ValueError, match="no rows"):
        bias_current.read(table)
    with pytest.raises(OSError):
        bias_current.read(tmp_path / "missing.txt")


def test_drawing_refuses_a_load_head_one_cut_short(tmp_path, monkeypatch, capsys):
    pytest.importorskip("klayout.db")
    import cml_div23

    gds = tmp_path / "cml.gds"
    ratio = cml_div23.main(str(gds), lef=LEF)
    assert gds.is_file() and 0.5 < ratio <= 1
    assert "worst supply current ratio" in capsys.readouterr().out

    monkeypatch.setattr(cml_div23, "HEAD_CUTS", cml_div23.HEAD_CUTS - 1)
    with pytest.raises(SystemExit, match="(?s)no layout written.*head to the qp track: [0-9.]+ mA in 1 cuts of via1"):
        cml_div23.main(str(tmp_path / "short.gds"), lef=LEF)
    assert not (tmp_path / "short.gds").exists()


def strip_currents(island, current):
    pytest.importorskip("klayout.db")
    import cml_div23

    plan = cml_div23.Floorplan(cml_div23.Cell())
    plan.via1_limit = 0.29
    plan.island(0.0, island, "source", current)
    return [(where.split(" strip on ")[1], carried, via_cuts) for where, carried, _, via_cuts in plan.strips]


def test_a_drain_strip_carries_its_whole_half_and_gets_two_cuts():
    import cml_div23

    # a a b b: each half's one drain strip takes the whole tail, the common strips half of it
    strips = strip_currents(cml_div23.pair("p", "lvt", 3.0, "da", "ga", "db", "gb", "c"), 0.32)
    assert [net for net, _, _ in strips] == ["c", "c", "da", "c", "db", "c", "c"]
    assert [round(carried, 3) for _, carried, _ in strips] == [0.0, 0.16, 0.32, 0.16, 0.32, 0.16, 0.0]
    assert [cuts for _, _, cuts in strips] == [1, 1, 2, 1, 2, 1, 1]
    # a a b b b b a a: four fingers a half, so every strip takes at most half the tail
    strips = strip_currents(cml_div23.centroid_pair("p", "lvt", 2.5, "da", "ga", "db", "gb", "c"), 0.32)
    assert max(carried for _, carried, _ in strips) == pytest.approx(0.16)
    assert {cuts for _, _, cuts in strips} == {1}


def test_every_island_ends_in_tied_off_gates():
    import cml_div23

    islands = [island for _, group in cml_div23.GROUPS for island in group] + [cml_div23.TAILS]
    for name, _, _, _, strips, gates in islands:
        assert gates[0] == gates[-1] == cml_div23.DUMMY, name
        assert len(strips) == len(gates) + 1, name
    # the tail array holds ten unit fingers a tail and one for the diode
    gates = cml_div23.TAILS[5]
    assert gates.count("ib") == 51
    with pytest.raises(AssertionError):
        plan = cml_div23.Floorplan(cml_div23.Cell())
        plan.island(0.0, ("bare", "lvt", 3.0, 0.15, ["c", "d", "c"], ["g", "g"]))
