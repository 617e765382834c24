"""Anchoring of the divider bench's word sequence on the load edges of the held run."""
import pytest

from benches import divider_stimulus

FREQUENCY = 2.0e9
PERIOD = divider_stimulus.START_WORD / FREQUENCY  # 8 ns


def test_regular_run_anchors_on_its_first_edge():
    # three whole periods from 2.6 ns: the sequence's edge 0 is the run's first edge
    edges = [2.6e-9, 10.6e-9, 18.6e-9, 26.6e-9]
    assert divider_stimulus.anchored_first_edge(edges, FREQUENCY) == pytest.approx(2.6e-9, abs=1e-15)


def test_long_first_period_anchors_two_periods_before_the_third_edge():
    # a weak tank loses cycles in its first period: edge 0 lies after the run's first edge
    edges = [3.0e-9, 11.5e-9, 19.5e-9, 27.5e-9]
    assert divider_stimulus.anchored_first_edge(edges, FREQUENCY) == pytest.approx(3.5e-9, abs=1e-15)


def test_short_first_period_moves_the_anchor_one_period_on():
    # edges of the held run at ff with high passives, -40 C and 1.89 V, and the fourth a period later:
    # the third edge would put edge 0 before the run and the earliest first word change 60 ps after
    # its first edge
    edges = [1.896e-9, 7.056e-9, 15.156e-9, 23.256e-9]
    assert divider_stimulus.anchored_first_edge(edges, FREQUENCY) == pytest.approx(7.256e-9, abs=1e-15)


def test_edges_in_either_order_give_the_same_anchor():
    edges = [1.896e-9, 7.056e-9, 15.156e-9, 23.256e-9]
    assert divider_stimulus.anchored_first_edge(edges[::-1], FREQUENCY) == pytest.approx(7.256e-9, abs=1e-15)


def test_no_whole_period_fails():
    # the short first period with no fourth edge, as the held run of 2.5 periods gave
    with pytest.raises(ValueError, match="whole period"):
        divider_stimulus.anchored_first_edge([1.896e-9, 7.056e-9, 15.156e-9], FREQUENCY)
    with pytest.raises(ValueError, match="whole period"):
        divider_stimulus.anchored_first_edge([2.6e-9, 9.0e-9, 15.0e-9, 21.0e-9], FREQUENCY)


def test_short_first_period_that_leaves_the_first_change_clear_keeps_the_third_edge():
    # a first period of 6.2 ns: the earliest first change, 2.8 ns after edge 0, comes 0.57 ns after the
    # run's first edge, and a tank cycle is 0.5 ns
    edges = [2.13e-9, 8.285e-9, 16.395e-9]
    assert divider_stimulus.anchored_first_edge(edges, FREQUENCY) == pytest.approx(0.395e-9, abs=1e-15)


def test_missing_edges_fail():
    with pytest.raises(ValueError, match="no load edge"):
        divider_stimulus.anchored_first_edge([], FREQUENCY)
    with pytest.raises(ValueError, match="no load edge"):
        divider_stimulus.anchored_first_edge([float("nan")], FREQUENCY)


def test_held_run_reaches_the_fourth_expected_edge():
    stop = divider_stimulus.held_stop(FREQUENCY)
    assert stop >= divider_stimulus.FIRST_EDGE + 3 * PERIOD + PERIOD / 2 - 1e-12
    assert stop == pytest.approx(31e-9)
