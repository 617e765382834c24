import pytest

from benches import divider_char


def test_parts_hold_every_modulus_once():
    moduli = [modulus for part in divider_char.PARTS for modulus in part]
    assert sorted(moduli) == [8, *range(13, 21)]


def test_merged_parts():
    first = ({13: 3.0e-9, 20: 3.1e-9}, 1, 50.0)
    second = ({8: 2.9e-9, 16: 3.05e-9}, 1, 40.0)
    delays, lag, cpu = divider_char.merged([first, second])
    assert delays == {8: 2.9e-9, 13: 3.0e-9, 16: 3.05e-9, 20: 3.1e-9}
    assert lag == 1
    assert cpu == 90.0


@pytest.mark.parametrize("lags", [(1, 2), (2, 1)])
def test_parts_that_disagree_on_latency_fail(lags):
    parts = [({13: 3.0e-9}, lags[0], 1.0), ({20: 3.1e-9}, lags[1], 1.0)]
    with pytest.raises(divider_char.CharacterisationError):
        divider_char.merged(parts)
