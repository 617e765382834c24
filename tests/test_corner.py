import pytest

from benches import corner


@pytest.fixture
def files(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "netlist.spice"
    header.write_text("* header\n")
    netlist.write_text("* netlist\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    return tmp_path


def test_corner_read(files):
    work, header, netlist, vdd = corner.environment("build/unused")
    assert work == files / "run"
    assert header.endswith("header.spice") and netlist.endswith("netlist.spice")
    assert vdd == 1.71


@pytest.mark.parametrize("name, value", [("SIGNOFF_VDD", "one point eight"), ("SIGNOFF_VDD", "-1.8"),
                                         ("SIGNOFF_HEADER", "/nonexistent/header.spice"), ("SIGNOFF_NETLIST", "")])
def test_corner_refused(files, monkeypatch, name, value):
    monkeypatch.setenv(name, value)
    with pytest.raises(corner.CornerError):
        corner.environment("build/unused")


def test_corner_missing_supply(files, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(corner.CornerError):
        corner.environment("build/unused")
