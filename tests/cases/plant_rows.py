"""Planted traces of whole-row reads of the VCG array, written into a test's own folder at test
time, lined up with the events of the bench's own stimulus as in plant_reads."""

import numpy as np

from cases.plant_reads import VDD, crossing, points

COLS = 16


def row(falls, low=0.0, before=VDD, rgnd_peak=0.02, qb=VDD):
    """A planter for one row read: falls maps a column to its time in ns from RWL until RBL passes
    50 mV, or to None for a column that holds the precharge; every other column falls in 1 ns."""
    def plant(folder, values):
        stop = float(values["stop"]) * 1e9
        rwl = crossing(values["rwl"], rising=True)
        released = crossing(values["pre_n"], rising=True)
        t = np.linspace(0.0, stop, 4001)
        traces = [np.interp(t, [rwl - 0.1, rwl + 0.1], [0.0, VDD]),
                  np.interp(t, [released - 0.1, released + 0.1], [0.0, VDD])]
        for c in range(COLS):
            fall = falls.get(c, 1.0)
            if fall is None:
                traces.append(np.interp(t, [1.0, released - 1.0, stop], [0.0, VDD, VDD]))
                continue
            span = fall * VDD / (VDD - 0.05)
            traces.append(np.interp(t, [1.0, released - 1.0, rwl - 0.5, rwl, rwl + span, stop],
                                    [0.0, VDD, before, VDD, low, low]))
        traces += [np.full_like(t, qb)] * COLS
        traces.append(np.interp(t, [rwl, rwl + 1.0, stop], [0.0, rgnd_peak, rgnd_peak / 2]))
        columns = []
        for trace in traces:
            columns += [t * 1e-9, trace]
        np.savetxt(folder / "vcg_access.txt", np.column_stack(columns))
    return plant


__all__ = ["COLS", "row", "points", "VDD"]
