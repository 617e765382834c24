import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import characterise  # noqa: E402
from model.characterise import CharacterisationError  # noqa: E402
from model.loop_response import Filter  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
COIL_H = 3e-9


def tank_hz(capacitance):
    return 1 / (2 * math.pi * math.sqrt(COIL_H * capacitance))


def bank(interaction):
    """A tank of 3 nH whose bits take 40.8 fF units off 3.6 pF, less a share in the square of what they take."""
    full = 3.6e-12
    bits = [40.8e-15 * 2**bit for bit in range(6)]

    def hertz(band):
        taken = sum(bit for index, bit in enumerate(bits) if band >> index & 1)
        return tank_hz(full - taken + interaction * taken**2)

    return hertz


def test_bank_table_known_answer():
    hertz = bank(0.0)
    table = characterise.bank_table(hertz(0), [hertz(1 << bit) for bit in range(6)], hertz(63))
    for band in (0, 1, 2, 32, 34, 41, 63):
        assert table[band] == pytest.approx(hertz(band), rel=1e-12)
    assert np.all(np.diff(table) > 0)


def test_bank_table_takes_up_interaction():
    # 5 fF of interaction at the top band, about what the transistor bank shows at tt
    hertz = bank(0.75e9)
    table = characterise.bank_table(hertz(0), [hertz(1 << bit) for bit in range(6)], hertz(63))
    errors = [abs(table[band] - hertz(band)) for band in range(64)]
    assert max(errors) < 30e3
    assert abs(tank_hz(3.6e-12 - 63 * 40.8e-15) - hertz(63)) > 3e6


def test_bank_table_bit_order():
    hertz = bank(0.0)
    table = characterise.bank_table(hertz(0), [hertz(1 << bit) for bit in range(6)], hertz(63))
    taken = table[0] ** -2 - table ** -2
    assert taken[32] == pytest.approx(32 * taken[1], rel=1e-9)
    assert taken[41] == pytest.approx(41 * taken[1], rel=1e-9)


def test_bank_table_garbled_fails():
    with pytest.raises(CharacterisationError):
        characterise.bank_table(1.5e9, [1.51e9] * 5, 1.8e9)
    with pytest.raises(CharacterisationError):
        characterise.bank_table(1.5e9, [1.49e9, 1.51e9, 1.52e9, 1.53e9, 1.54e9, 1.55e9], 1.8e9)
    with pytest.raises(CharacterisationError):
        characterise.bank_table(1.5e9, [float("nan")] * 6, 1.8e9)
    with pytest.raises(CharacterisationError):
        characterise.bank_table(1.5e9, [1.505e9, 1.51e9, 1.52e9, 1.54e9, 1.58e9, 1.65e9], 1.6e9)


def test_tuning_curve_known_answer():
    taps = (0.55, 0.85, 1.15)
    a1, a2 = 0.021, -0.006
    hertz = [1.64e9 * (1 + a1 * (volts - 0.85) + a2 * (volts - 0.85) ** 2) for volts in taps]
    found = characterise.tuning_curve(taps, hertz)
    assert found[0] == pytest.approx(a1, rel=1e-9)
    assert found[1] == pytest.approx(a2, rel=1e-9)
    falling = characterise.tuning_curve(taps, hertz[::-1])
    assert falling[0] == pytest.approx(-a1, rel=1e-9)


def test_tuning_curve_garbled_fails():
    with pytest.raises(CharacterisationError):
        characterise.tuning_curve((1.15, 0.85, 0.55), [1.63e9, 1.64e9, 1.65e9])
    with pytest.raises(CharacterisationError):
        characterise.tuning_curve((0.55, 0.85, 1.15), [1.63e9, -1.64e9, 1.65e9])


def test_spice_numbers():
    assert characterise.spice_number("20f") == pytest.approx(20e-15)
    assert characterise.spice_number("10meg") == pytest.approx(10e6)
    assert characterise.spice_number("1.5k") == pytest.approx(1500)
    assert characterise.spice_number("2e-12") == pytest.approx(2e-12)
    assert characterise.spice_number("3m") == pytest.approx(3e-3)
    with pytest.raises(CharacterisationError):
        characterise.spice_number("twenty")


def test_filter_devices_from_netlist():
    devices = characterise.filter_devices(CASES / "model_loop_filter.spice")
    roles = {device["name"]: device["role"] for device in devices}
    assert roles == {"xc1": "c1", "xc1b": "c1", "xr2": "r2", "xc2": "c2", "xr3": "r3", "xc3": "c3"}
    r2 = next(device for device in devices if device["name"] == "xr2")
    assert r2["parameters"] == "l=88.67" and r2["terminals"] == 3


@pytest.mark.parametrize("edit", [
    ("xc2 zero vss", "xc2 zero in"),
    ("xc3 out vss sky130_fd_pr__cap_mim_m3_1", "xc3 out vss vss sky130_fd_pr__cap_var_lvt"),
    ("xc3 out vss", "xc3 out other"),
    ("xr3 in out vss sky130_fd_pr__res_high_po_1p41 l=16.16", "r3 in out 4k"),
    (".ends loop_filter", ""),
    ("xc1 in vss sky130_fd_pr__cap_mim_m3_1 w=19.6 l=19.6", "xc1 in vss sky130_fd_pr__cap_mim_m3_1 w=19.6 l=19.6\nxr4 in far vss sky130_fd_pr__res_high_po_1p41 l=3"),
])
def test_garbled_filter_fails(tmp_path, edit):
    text = (CASES / "model_loop_filter.spice").read_text().replace(*edit)
    path = tmp_path / "netlist.spice"
    path.write_text(text)
    with pytest.raises(CharacterisationError):
        characterise.filter_devices(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharacterisationError):
        characterise.filter_devices(tmp_path / "absent.spice")


def test_loaded_transimpedance_matches_lumped_loads():
    values = {"c1": 0.78e-12, "r2": 20.7e3, "c2": 50e-12, "r3": 4e3, "c3": 1.25e-12}
    frequency = np.geomspace(1e4, 1e8, 41)
    s = 2j * math.pi * frequency
    bare = characterise.loaded_transimpedance(frequency, values, 0.0, 0.0)
    assert np.allclose(bare, Filter(*values.values()).transimpedance(s), rtol=1e-9)
    loaded = characterise.loaded_transimpedance(frequency, values, s * 0.07e-12, s * 0.75e-12)
    lumped = Filter(0.85e-12, 20.7e3, 50e-12, 4e3, 2.0e-12).transimpedance(s)
    assert np.allclose(loaded, lumped, rtol=1e-9)
    assert characterise.filter_error(frequency, loaded, lumped) < 1e-6
    assert characterise.filter_error(frequency, 2 * loaded, lumped) == pytest.approx(100, rel=1e-6)


def params_example():
    params = {name: 1.0 for name in characterise.PARAMETER_NAMES}
    params.update(vdd=1.8, ref_hz=100e6, pump_unit_a=2.58e-6, div_latency_periods=2)
    return params


def test_params_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    characterise.write_params(path, params_example(), "generated by a test")
    lines = path.read_text().split("\n")
    assert lines[0] == "# generated by a test"
    assert "div_latency_periods 2" in lines and "pump_unit_a 2.58e-06" in lines
    assert characterise.read_params(path) == params_example()


@pytest.mark.parametrize("edit", [("pump_unit_a 2.58e-06\n", ""), ("pump_unit_a 2.58e-06", "pump_unit_a two"),
                                  ("pump_unit_a 2.58e-06", "pump_unit_a 2.58e-06 amperes"), ("vdd 1.8", "vdd nan")])
def test_garbled_params_fail(tmp_path, edit):
    path = tmp_path / "params.txt"
    characterise.write_params(path, params_example(), "generated by a test")
    path.write_text(path.read_text().replace(*edit))
    with pytest.raises(CharacterisationError):
        characterise.read_params(path)


def test_incomplete_params_are_not_written(tmp_path):
    params = params_example()
    del params["filter_c3_f"]
    with pytest.raises(CharacterisationError):
        characterise.write_params(tmp_path / "params.txt", params, "generated by a test")
    with pytest.raises(CharacterisationError):
        characterise.read_params(tmp_path / "absent.txt")


AC_TABLE = """ frequency       v(b)            v(b)            i(v1)           i(v1)
 1.00000000e+03  9.99960523e-01 -6.28293727e-03 -3.94768591e-08 -6.28293727e-06
 1.00000000e+06  2.47045230e-02 -1.55223096e-01 -9.75295477e-04 -1.55223096e-04
"""


def test_complex_table(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(AC_TABLE)
    frequency, (voltage, current) = characterise.read_complex_table(path, 2)
    assert list(frequency) == [1e3, 1e6]
    assert voltage[1] == pytest.approx(2.47045230e-02 - 1.55223096e-01j)
    assert current[0] == pytest.approx(-3.94768591e-08 - 6.28293727e-06j)


@pytest.mark.parametrize("text", [AC_TABLE.replace(" -1.55223096e-04", ""), AC_TABLE.replace("9.99960523e-01", "nan"),
                                  AC_TABLE.split("\n")[0] + "\n"])
def test_garbled_complex_table_fails(tmp_path, text):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(CharacterisationError):
        characterise.read_complex_table(path, 2)
    with pytest.raises(CharacterisationError):
        characterise.read_complex_table(tmp_path / "absent.txt", 2)
