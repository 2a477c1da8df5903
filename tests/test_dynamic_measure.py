import math

import numpy as np
import pytest

from frieze_tile.measure import MeasureError, charge_time, entry_time, settle_time

VDD = 0.9


def ramp(start, end, t0, t1, stop=20.0, points=2001):
    """A trace that holds start until t0, ramps to end at t1 and holds it to stop (ns)."""
    t = np.linspace(0.0, stop, points)
    return t, np.interp(t, [0.0, t0, t1, stop], [start, start, end, end])


def test_entry_is_the_interpolated_crossing():
    t, v = ramp(0.0, 1.0, 2.0, 4.0)
    assert entry_time(t, v, 0.5, above=True) == pytest.approx(3.0, abs=1e-9)
    assert entry_time(t, 1.0 - v, 0.25, above=False) == pytest.approx(3.5, abs=1e-9)


def test_entry_counts_the_last_of_several_entries():
    t = np.linspace(0.0, 10.0, 1001)
    v = np.interp(t, [0, 1, 2, 3, 4, 10], [0.0, 1.0, 1.0, 0.0, 1.0, 1.0])
    assert entry_time(t, v, 0.9, above=True) == pytest.approx(3.9, abs=1e-6)


def test_entry_is_none_when_the_trace_ends_outside_and_the_start_when_always_inside():
    t, v = ramp(0.0, 0.8, 2.0, 4.0)
    assert entry_time(t, v, 0.81, above=True) is None
    assert entry_time(t, v, -0.1, above=True) == 0.0


@pytest.mark.parametrize("bad", [
    (np.array([0.0, 1.0]), np.array([0.0, 1.0])),
    (np.array([0.0, 2.0, 1.0]), np.array([0.0, 1.0, 1.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, math.nan, 1.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0])),
], ids=["two points", "time falls", "not a number", "lengths differ"])
def test_a_garbled_trace_fails(bad):
    with pytest.raises(MeasureError):
        entry_time(*bad, 0.5, above=True)


def test_settle_is_the_later_of_the_two_nodes_in_either_order():
    # the rising node reaches 0.81 V at 2 + 6 * 0.9 = 7.4 ns, the falling one 0.09 V at 4.6 ns
    t, rising = ramp(0.0, VDD, 2.0, 8.0)
    _, falling = ramp(VDD, 0.0, 1.0, 5.0)
    assert settle_time(t, rising, falling, 2.0, VDD, 0.1) == pytest.approx(5.4, abs=1e-6)
    # swapped speeds: now the falling node is the later one
    _, slow_fall = ramp(VDD, 0.0, 2.0, 12.0)
    _, fast_rise = ramp(0.0, VDD, 1.0, 3.0)
    assert settle_time(t, fast_rise, slow_fall, 2.0, VDD, 0.1) == pytest.approx(9.0, abs=1e-6)


def test_settle_just_inside_and_just_past_the_band():
    t, rising = ramp(0.0, 0.9 * VDD + 1e-4, 2.0, 8.0)
    _, falling = ramp(VDD, 0.0, 1.0, 3.0)
    assert settle_time(t, rising, falling, 1.0, VDD, 0.1) == pytest.approx(7.0, abs=1e-3)
    _, short = ramp(0.0, 0.9 * VDD - 1e-4, 2.0, 8.0)
    assert settle_time(t, short, falling, 1.0, VDD, 0.1) is None
    _, high_low = ramp(VDD, 0.1 * VDD + 1e-4, 1.0, 3.0)
    assert settle_time(t, rising, high_low, 1.0, VDD, 0.1) is None


def test_a_node_settled_before_the_start_counts_from_the_start():
    t, rising = ramp(0.0, VDD, 1.0, 2.0)
    _, falling = ramp(VDD, 0.0, 1.0, 2.0)
    assert settle_time(t, rising, falling, 5.0, VDD, 0.1) == 0.0


def test_settle_refuses_a_start_outside_the_trace_and_a_bad_band():
    t, rising = ramp(0.0, VDD, 1.0, 2.0)
    _, falling = ramp(VDD, 0.0, 1.0, 2.0)
    with pytest.raises(MeasureError, match="outside"):
        settle_time(t, rising, falling, 25.0, VDD, 0.1)
    with pytest.raises(MeasureError, match="out of range"):
        settle_time(t, rising, falling, 1.0, VDD, 0.5)


def test_charge_time_of_a_constant_current_is_c_dv_over_i():
    # 30 fF over 0.85 V at 10 uA is 2.55 ns, charging or discharging
    v = np.linspace(0.0, VDD, 91)
    c, i = np.full_like(v, 30e-15), np.full_like(v, 10e-6)
    assert charge_time(v, c, v, i, 0.05, VDD) == pytest.approx(2.55e-9, rel=1e-6)
    assert charge_time(v, c, v, i, VDD, 0.05) == pytest.approx(2.55e-9, rel=1e-6)


def test_charge_time_through_a_resistance_is_rc_log():
    # I = V / R: from 0.9 V down to 0.05 V takes R C ln(18); 10 kOhm and 20 fF give 0.578 ns
    v = np.linspace(0.0, VDD, 9001)
    c, i = np.full_like(v, 20e-15), v / 1e4
    assert charge_time(v, c, v, i, VDD, 0.05) == pytest.approx(2e-10 * math.log(18), rel=1e-3)


def test_charge_time_fails_where_no_current_flows_or_the_curves_fall_short():
    v = np.linspace(0.0, VDD, 91)
    c = np.full_like(v, 30e-15)
    with pytest.raises(MeasureError, match="no current carries the node past 0.4"):
        charge_time(v, c, v, 0.4 - v, 0.0, VDD)
    with pytest.raises(MeasureError, match="covers"):
        charge_time(v, c, v[:50], np.full(50, 1e-6), 0.0, VDD)
    with pytest.raises(MeasureError, match="differ"):
        charge_time(v, c, v, np.full_like(v, 1e-6), 0.3, 0.3)
    with pytest.raises(MeasureError, match="capacitance is not positive"):
        charge_time(v, -c, v, np.full_like(v, 1e-6), 0.0, VDD)
    with pytest.raises(MeasureError):
        charge_time(v, c, v, np.full(90, 1e-6), 0.0, VDD)
