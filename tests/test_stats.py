"""orvet.stats: box-method TC, line regulation, worst-case reductions."""

import math

import pytest

from orvet import stats


# -- worst_max / worst_min: unequal inputs in both orders ---------------------

@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [2.0, 3.0, 1.0], [3.0, 1.0, 2.0]])
def test_worst_max_is_the_greatest(values):
    label, v = stats.worst_max(values)
    assert v == 3.0 and values[label] == 3.0


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [2.0, 3.0, 1.0], [3.0, 1.0, 2.0]])
def test_worst_min_is_the_least(values):
    label, v = stats.worst_min(values)
    assert v == 1.0 and values[label] == 1.0


def test_worst_with_labels_both_orders():
    a = [("mos_tt", 11.8), ("mos_ss", 10.9), ("mos_ff", 13.1)]
    for items in (a, list(reversed(a))):
        assert stats.worst_max(items) == ("mos_ff", 13.1)
        assert stats.worst_min(items) == ("mos_ss", 10.9)


def test_worst_negative_values():
    assert stats.worst_max([-5.0, -1.0]) == (1, -1.0)
    assert stats.worst_min([-1.0, -5.0]) == (1, -5.0)


@pytest.mark.parametrize("bad", [[], [1.0, math.nan], [None, 2.0], [1.0, math.inf],
                                 ["x", 1.0], [True, 1.0]])
def test_worst_refuses_bad_input(bad):
    with pytest.raises(ValueError):
        stats.worst_max(bad)
    with pytest.raises(ValueError):
        stats.worst_min(bad)


# -- box-method TC ------------------------------------------------------------

def test_box_tc_hand_computed():
    # (0.601 - 0.5995) / (165 C * 0.601 V) * 1e6
    t = [-40.0, 27.0, 125.0]
    v = [0.600, 0.601, 0.5995]
    want = (0.601 - 0.5995) / (165 * 0.601) * 1e6
    assert stats.box_tc(t, v) == pytest.approx(want, rel=1e-12)
    assert want == pytest.approx(15.1263, abs=1e-4)


def test_box_tc_both_orders_and_sign():
    t = [-40.0, 0.0, 27.0, 80.0, 125.0]
    v = [0.5990, 0.6005, 0.6010, 0.6004, 0.5980]
    fwd = stats.box_tc(t, v)
    rev = stats.box_tc(t[::-1], v[::-1])
    assert fwd == rev
    # max - min, never min - max: a swap would give a negative TC
    assert fwd == pytest.approx((0.6010 - 0.5980) / (165 * 0.6010) * 1e6, rel=1e-12)
    assert fwd > 0


def test_box_tc_uses_value_at_27c_not_mean_or_end():
    t = [-40.0, 27.0, 125.0]
    a = stats.box_tc(t, [0.59, 0.60, 0.61])
    b = stats.box_tc(t, [0.59, 0.50, 0.61])   # V(27 C) is now also the minimum
    assert a == pytest.approx(0.02 / (165 * 0.60) * 1e6)
    assert b == pytest.approx(0.11 / (165 * 0.50) * 1e6)


def test_box_tc_interpolates_27c_between_points():
    t = [-40.0, 20.0, 35.0, 125.0]
    v = [0.600, 0.602, 0.6025, 0.601]
    v27 = 0.602 + (0.6025 - 0.602) * 7 / 15
    assert stats.box_tc(t, v) == pytest.approx((0.6025 - 0.600) / (165 * v27) * 1e6)


def test_box_tc_linear_curve_gives_its_slope():
    t = list(range(-40, 126, 5)) + [27]
    v = [0.6 * (1 + 42e-6 * (x - 27)) for x in t]
    assert stats.box_tc(t, v) == pytest.approx(42.0, rel=1e-9)


def test_box_tc_range_must_be_covered():
    t = [-40.0, 27.0, 120.0]
    with pytest.raises(ValueError, match="does not cover"):
        stats.box_tc(t, [0.6, 0.6, 0.6], t_range=(-40, 125))
    t2 = [-30.0, 27.0, 125.0]
    with pytest.raises(ValueError, match="does not cover"):
        stats.box_tc(t2, [0.6, 0.6, 0.6], t_range=(-40, 125))
    assert stats.box_tc([-40.0, 27.0, 125.0], [0.6, 0.6, 0.6], t_range=(-40, 125)) == 0.0


@pytest.mark.parametrize("t,v", [
    ([-40.0, 27.0, 125.0], [0.6, math.nan, 0.6]),
    ([-40.0, 27.0, 125.0], [0.6, None, 0.6]),
    ([-40.0, 27.0, 125.0], [0.6, 0.6]),
    ([27.0], [0.6]),
    ([-40.0, 27.0, 27.0], [0.6, 0.6, 0.6]),
    ([30.0, 125.0], [0.6, 0.6]),          # 27 C outside the sweep
    ([-40.0, 27.0, 125.0], [0.6, 0.0, 0.6]),
])
def test_box_tc_refuses_bad_input(t, v):
    with pytest.raises(ValueError):
        stats.box_tc(t, v)


# -- line regulation ----------------------------------------------------------

def test_line_regulation_hand_computed_both_orders():
    d = [1.08, 1.20, 1.32]
    v = [0.6000, 0.6012, 0.6024]
    assert stats.line_regulation(d, v, vdd_min=1.08, vdd_max=1.32) == pytest.approx(10.0)
    assert stats.line_regulation(d[::-1], v[::-1], vdd_min=1.08, vdd_max=1.32) == \
        pytest.approx(10.0)
    # falling VREF still gives a positive figure (max - min)
    assert stats.line_regulation(d, v[::-1], vdd_min=1.08, vdd_max=1.32) == \
        pytest.approx(10.0)


def test_line_regulation_ignores_points_outside_range():
    d = [1.0, 1.08, 1.2, 1.32, 1.5]
    v = [0.5, 0.6000, 0.6003, 0.6006, 0.7]
    assert stats.line_regulation(d, v, vdd_min=1.08, vdd_max=1.32) == pytest.approx(2.5)


@pytest.mark.parametrize("v,want", [
    # the steeper step decides, whichever interval it is in (the figure is the largest)
    ([0.6000, 0.6001, 0.6004], 2.5),
    ([0.6000, 0.6003, 0.6004], 2.5),
    # a curve that rises then falls: (max - min) / range would say 0.4 mV/V
    ([0.6000, 0.6003, 0.6001], 2.5),
    ([0.6003, 0.6000, 0.6001], 2.5),
])
def test_line_regulation_is_the_largest_step(v, want):
    d = [1.08, 1.2, 1.32]
    assert stats.line_regulation(d, v, vdd_min=1.08, vdd_max=1.32) == pytest.approx(want)
    assert stats.line_regulation(d[::-1], v[::-1], vdd_min=1.08, vdd_max=1.32) == \
        pytest.approx(want)


@pytest.mark.parametrize("d,v", [
    ([1.1, 1.2, 1.32], [0.6, 0.6, 0.6]),
    ([1.08, 1.2, 1.3], [0.6, 0.6, 0.6]),
    ([1.08, 1.2, 1.32], [0.6, math.nan, 0.6]),
    ([1.08, 1.32], [0.6]),
])
def test_line_regulation_refuses_bad_input(d, v):
    with pytest.raises(ValueError):
        stats.line_regulation(d, v, vdd_min=1.08, vdd_max=1.32)


def test_within_inclusive_both_sides():
    assert stats.within(20.0, None, 20.0)
    assert not stats.within(20.001, None, 20.0)
    assert stats.within(50.0, 50.0, None)
    assert not stats.within(49.999, 50.0, None)
    with pytest.raises(ValueError):
        stats.within(math.nan, None, 20.0)
