"""Planted traces of the precharge of the VCG array, written into a test's own folder at test time,
lined up with the events of the bench's own stimulus as in plant_reads."""

import numpy as np

from cases.plant_reads import VDD, points

COLS = 16


def pre_n_falls(text):
    """The half-supply crossing of the falling ramp of PRE_N's pwl text, in ns."""
    found = points(text)
    for (t0, v0), (t1, v1) in zip(found, found[1:]):
        if v1 < v0:
            return t0 + (t1 - t0) * (v0 - VDD / 2) / (v0 - v1)
    raise ValueError("PRE_N does not fall")


def precharge(rises=None, end=None, start=None):
    """A planter for one precharge: rises maps a column to the time in ns from PRE_N at half the
    supply until its RBL, rising in a straight line from its start level, ends at its end level;
    every other column rises in 1 ns from 0 V to the supply. end and start map columns to levels."""
    rises, end, start = rises or {}, end or {}, start or {}

    def plant(folder, values):
        stop = float(values["stop"]) * 1e9
        falls = pre_n_falls(values["pre_n"])
        t = np.union1d(np.linspace(0.0, stop, 4001), [falls])
        traces = [np.interp(t, [falls - 0.1, falls + 0.1], [VDD, 0.0])]
        for c in range(COLS):
            low, high = start.get(c, 0.0), end.get(c, VDD)
            traces.append(np.interp(t, [falls, falls + rises.get(c, 1.0)], [low, high]))
        columns = []
        for trace in traces:
            columns += [t * 1e-9, trace]
        np.savetxt(folder / "vcg_precharge.txt", np.column_stack(columns))
    return plant
