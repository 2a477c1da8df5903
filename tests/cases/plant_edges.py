"""Planted input and output edges for the Liberty characteriser, written at test time.

Each trace ramps linearly between the rails, so its delay and slew follow from the times given
by hand: a straight edge from 0 to VDD between t0 and t1 passes 20% and 80% of the supply at
t0 + 0.2 (t1 - t0) and t0 + 0.8 (t1 - t0), and half the supply at their mean."""

import numpy as np

VDD = 0.9


def edge(t, t0, t1, rising):
    low, high = (0.0, VDD) if rising else (VDD, 0.0)
    return np.interp(t, [t0, t1], [low, high])


def arc_file(path, t_in, t_out, in_rising=True, out_rising=False, stop=10.0, points=4001):
    """A wrdata file of two vectors (input, output), each a straight edge; times in ns."""
    t = np.linspace(0.0, stop, points)
    columns = [t * 1e-9, edge(t, *t_in, in_rising), t * 1e-9, edge(t, *t_out, out_rising)]
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")
    return path
