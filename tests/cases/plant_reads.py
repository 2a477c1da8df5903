"""Planted RBL waveforms for the access bench, written into a test's own folder at test time.

Each read is given as the RBL levels it passes through at times counted from the events of
the bench's own stimulus (release of PRE_N, RWL at half the supply), so a planted file always
lines up with the windows that the bench measures in."""

import numpy as np

VDD = 0.9


def points(text):
    values = [float(x) for x in text.split()]
    return [(values[k] * 1e9, values[k + 1]) for k in range(0, len(values), 2)]


def crossing(text, rising):
    """The first half-supply crossing of a pwl text in the given sense, in ns."""
    found = points(text)
    for (t0, v0), (t1, v1) in zip(found, found[1:]):
        if (v1 > v0) == rising and min(v0, v1) < VDD / 2 < max(v0, v1):
            return t0 + (t1 - t0) * (VDD / 2 - v0) / (v1 - v0)
    raise ValueError("no crossing in the wave")


def read(levels, qb=VDD):
    """A planter for one read: levels lists (event, offset in ns, RBL in V), event being
    'release' or 'rwl'; RBL is 0 V before the first point and holds the last one."""
    def plant(folder, values):
        stop = float(values["stop"]) * 1e9
        rwl = crossing(values["rwl"], rising=True)
        pre_n = points(values["pre_n"])
        released = crossing(values["pre_n"], rising=True) if len(pre_n) > 1 else None
        events = {"rwl": rwl, "release": released}
        times = [events[event] + offset for event, offset, _ in levels]
        t = np.union1d(np.linspace(0.0, stop, 20001), times)
        rbl = np.interp(t, [0.0] + times + [stop], [0.0] + [v for _, _, v in levels] + [levels[-1][2]])
        rwl_trace = np.interp(t, [rwl - 0.1, rwl + 0.1], [0.0, VDD])
        columns = []
        for trace in (rwl_trace, np.full_like(t, VDD), rbl, np.full_like(t, qb)):
            columns += [t * 1e-9, trace]
        np.savetxt(folder / "access.txt", np.column_stack(columns))
    return plant


def zero(fall_ns, low=0.0, before=VDD):
    """A read of a 0: RBL precharged at release, at before just ahead of RWL, then a straight fall
    from the supply at RWL to low, crossing 50 mV after fall_ns when low is 0 V."""
    span = fall_ns * VDD / (VDD - 0.05)
    return read([("release", 0.0, VDD), ("rwl", -0.5, before), ("rwl", 0.0, VDD), ("rwl", span, low)], qb=VDD)


def one(low=0.8, end=0.8):
    """A read of a 1: RBL falls slowly from the supply at release to low, then to end at the end of the window."""
    return read([("release", 0.0, VDD), ("rwl", 10.0, low), ("rwl", 20.0, end)], qb=0.0)


class PlantedRun:
    """A bench run whose simulator writes planted waveforms instead of running ngspice.

    plants maps a deck's name to a function (folder, values) that writes its output files."""

    def __init__(self, folder, plants, kit=None, timing=None, supply=VDD):
        self.kit, self.supply, self.timing, self.corner = kit, supply, timing, "tt_27"
        self.folder, self.plants = folder, plants

    def deck(self, template, name, **values):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        self.plants[name](folder, values)
        return folder, ""
