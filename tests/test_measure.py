import math

import numpy as np
import pytest

from frieze_tile.measure import MeasureError, bisect, first_crossing, snm, snm_lobes, value_at, worst


def inverter(low, high, vdd=1.0, points=1001):
    """Piecewise-linear inverter: VDD below low, 0 above high, a straight line between."""
    x = np.linspace(0, vdd, points)
    return x, np.interp(x, [0, low, high, vdd], [vdd, vdd, 0, 0])


def test_symmetric_butterfly_has_a_known_square():
    # the square runs from (0, 0.6) to (0.4, 1.0) in each lobe
    q, qb = inverter(0.4, 0.6)
    assert snm_lobes(q, qb, q, qb) == pytest.approx((0.4, 0.4), abs=1e-3)


def test_asymmetric_butterfly_takes_the_smaller_lobe():
    # worked by hand: Q-low lobe 2.5 / 6, Q-high lobe 0.38 / 1.2
    q, qb_of_q = inverter(0.4, 0.6)
    qb, q_of_qb = inverter(0.3, 0.5)
    low_lobe, high_lobe = snm_lobes(q, qb_of_q, qb, q_of_qb)
    assert low_lobe == pytest.approx(2.5 / 6, abs=1e-3)
    assert high_lobe == pytest.approx(0.38 / 1.2, abs=1e-3)
    assert snm(q, qb_of_q, qb, q_of_qb) == pytest.approx(0.38 / 1.2, abs=1e-3)
    # the same cell with its halves swapped: the lobes trade places, the SNM stays
    assert snm_lobes(qb, q_of_qb, q, qb_of_q) == pytest.approx((high_lobe, low_lobe), abs=1e-3)
    assert snm(qb, q_of_qb, q, qb_of_q) == pytest.approx(0.38 / 1.2, abs=1e-3)


def test_monostable_butterfly_has_no_margin():
    # a gentle slope of 0.5 crosses the mirrored curve once, so no lobe is enclosed
    x = np.linspace(0, 1, 501)
    y = 0.75 - 0.5 * x
    assert snm(x, y, x, y) == 0.0


def test_small_lobe_has_a_known_square():
    # worked by hand: the Q-high lobe lies between x = 0.6 and 1 under QB = 0.05 (1 - Q)
    q, qb_of_q = inverter(0.4, 0.6)
    qb, q_of_qb = inverter(0.0, 0.05)
    low_lobe, high_lobe = snm_lobes(q, qb_of_q, qb, q_of_qb)
    assert low_lobe > 0.3
    assert high_lobe == pytest.approx(0.02 / 1.05, abs=2e-4)


def falling(top, width=0.05, points=1001):
    """An inverter whose output falls from top to 0 as its input rises from 0 to width."""
    x = np.linspace(0, 1, points)
    return x, np.interp(x, [0, width, 1], [top, 0, 0])


def test_lobe_just_open_and_just_closed():
    q, qb_of_q = inverter(0.4, 0.6)
    # Q reaches 0.65, past the 0.6 at which the other inverter's output reaches 0
    qb, q_of_qb = falling(0.65)
    assert snm_lobes(q, qb_of_q, qb, q_of_qb)[1] == pytest.approx(0.0035714, abs=2e-4)
    # Q reaches 0.55 only, so the curves meet once and the cell holds Q low alone
    qb, q_of_qb = falling(0.55)
    assert snm_lobes(q, qb_of_q, qb, q_of_qb) == (0.0, 0.0)


@pytest.mark.parametrize("bad", [
    ([0, 0.5], [1, 0]),                       # too few points
    ([0, 0.5, 0.4], [1, 0.5, 0]),              # input falls
    ([0, 0.5, 1.0], [1, float("nan"), 0]),     # not a number
    ([0, 0.5, 1.0], [1, 0.5]),                 # lengths differ
])
def test_garbled_curves_fail(bad):
    q, qb = inverter(0.4, 0.6)
    with pytest.raises(MeasureError):
        snm(*bad, q, qb)


def test_rising_inverter_curve_fails():
    q, qb = inverter(0.4, 0.6)
    with pytest.raises(MeasureError, match="rises"):
        snm(q, 1 - qb, q, qb)


def test_crossing_is_interpolated():
    x = np.array([0.0, 1.0, 2.0, 3.0])
    a = np.array([1.0, 0.8, 0.4, 0.0])
    b = np.array([0.0, 0.2, 0.6, 1.0])
    # a - b: 1.0, 0.6, -0.2: crosses a quarter of the way from 1 to 2 ... 0.6 / 0.8 of it
    assert first_crossing(x, a, b) == pytest.approx(1.75)
    assert first_crossing(x, b, a) == pytest.approx(1.75)


def test_crossing_just_inside_and_just_past_the_sweep():
    x = np.array([0.0, 1.0, 2.0])
    assert first_crossing(x, np.array([1.0, 0.5, -1e-9]), np.zeros(3)) == pytest.approx(2.0)
    assert first_crossing(x, np.array([1.0, 0.5, 1e-9]), np.zeros(3)) is None


def test_crossing_takes_the_first_of_two():
    x = np.arange(5.0)
    assert first_crossing(x, np.array([1, -1, -1, 1, 1.0]), np.zeros(5)) == pytest.approx(0.5)


def test_crossing_of_garbled_traces_fails():
    with pytest.raises(MeasureError):
        first_crossing([0, 1, 2], [1, 0], [0, 0, 0])
    with pytest.raises(MeasureError, match="start equal"):
        first_crossing([0, 1, 2], [0, 1, 2], [0, 0, 0])


def test_value_at():
    assert value_at([0, 1, 2], [0, 10, 30], 1.5) == pytest.approx(20)
    assert value_at([0, 1, 2], [0, 10, 30], 2.0) == pytest.approx(30)
    with pytest.raises(MeasureError, match="outside"):
        value_at([0, 1, 2], [0, 10, 30], 2.001)


def test_bisection_finds_a_known_boundary():
    calls = []

    def holds(v):
        calls.append(v)
        return v >= 0.3137
    found = bisect(holds, 0.0, 0.9, 0.005, steps=10)
    assert 0.3137 <= found < 0.3137 + 0.005
    assert len(calls) == 2 + math.ceil(math.log2(0.9 / 0.005))


def test_bisection_just_inside_and_just_past_its_ends():
    assert bisect(lambda v: v >= 0.899, 0.0, 0.9, 0.005, steps=8) > 0.894
    assert bisect(lambda v: v > 0.001, 0.0, 0.9, 0.005, steps=8) < 0.006
    with pytest.raises(MeasureError, match="upper end"):
        bisect(lambda v: v > 0.9, 0.0, 0.9, 0.005, steps=8)
    with pytest.raises(MeasureError, match="lower end"):
        bisect(lambda v: v >= 0.0, 0.0, 0.9, 0.005, steps=8)


def test_bisection_refuses_too_few_steps():
    with pytest.raises(MeasureError, match="steps"):
        bisect(lambda v: v > 0.5, 0.0, 0.9, 0.005, steps=7)


def test_worst_in_both_orders():
    assert worst({"write0": 120.0, "write1": 95.0}, "min") == ("write1", 95.0)
    assert worst({"write1": 95.0, "write0": 120.0}, "min") == ("write1", 95.0)
    assert worst({"q1": 2.0, "q0": 3.5}, "max") == ("q0", 3.5)
    assert worst({"q0": 3.5, "q1": 2.0}, "max") == ("q0", 3.5)


def test_worst_of_missing_or_garbled_values_fails():
    with pytest.raises(MeasureError):
        worst({}, "min")
    with pytest.raises(MeasureError, match="not a number"):
        worst({"a": 1.0, "b": None}, "min")
    with pytest.raises(MeasureError, match="not a number"):
        worst({"a": 1.0, "b": float("nan")}, "max")
    with pytest.raises(MeasureError, match="sense"):
        worst({"a": 1.0}, "least")
