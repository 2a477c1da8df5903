"""The access bench: reads of the extracted column in time, as an array periphery drives it."""

import tomllib
from pathlib import Path

import numpy as np

from frieze_tile import sim
from frieze_tile.errors import InputError
from frieze_tile.extracted import CONFIGS, ROOT
from frieze_tile.benches.dynamic import READ_LEVEL, Figures, Wave, column_ports, timing_of
from frieze_tile.measure import MeasureError, lowest_between, read_one, read_zero, worst

# the row farthest from the precharge, which stands above the last row
ROW = 0
WINDOW_NS = 20.0
# a coarser print step than the other benches, because the access runs are the longest
ACCESS_STEPS_PER_EDGE = 4
# longest time step, which ngspice takes only where nothing moves, as while RBL floats
MAX_STEP_NS = 0.1
# swing is taken this long after RWL crosses half the supply
SWING_AFTER_NS = 5.0
# stored value of the neighbours that leak least and most into RBL: a cell that stores 0 holds
# its read-stack gate on, so only RDA blocks the leakage
LEAST, MOST = 1, 0
PATTERNS = (("read0_least", 0, LEAST), ("read0_most", 0, MOST), ("read1_most", 1, MOST))


def access_limit_ns(kit_name, folder=None, config=None):
    """The read_access limit of the locked limits file of the kit's configuration, in ns."""
    path = Path(folder or ROOT / "signoff") / f"{config or CONFIGS[kit_name]}.limits.toml"
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as err:
        raise InputError(f"limits file {path} cannot be read: {err}") from None
    limits = [row["max"] for row in rows if row.get("name") == "read_access" and "max" in row]
    if len(limits) != 1:
        raise InputError(f"{path}: {len(limits)} read_access rows with an upper limit, expected one")
    return float(limits[0])


def stimulus(supply, timing, access_ns, value, neighbours, precharge=True):
    """Waves of one read of ROW: every row written to the neighbours' value, ROW written to
    value, RBL held at 0 V through its port until the precharge, the wait and the read.

    Returns the waves, the events (release, RWL, end of the window) and the stop time, in ns."""
    edge, pulse = timing.edge_ns, timing.write_pulse_ns
    wait = timing.rwl_wait_max_ns(access_ns)

    # ramp starts, placed back from RWL's at 0 and then moved so that the first starts at 1 ns
    rwl_start = 0.0
    row_fall = rwl_start - timing.write_to_read_ns
    row_rise = row_fall - pulse
    row_bitlines = row_rise - 2 * edge
    all_fall = row_bitlines - 2 * edge
    all_rise = all_fall - pulse
    all_bitlines = all_rise - 2 * edge
    release = rwl_start - wait
    pre_fall = release - timing.precharge_min_ns
    shift = 1.0 - min(all_bitlines, pre_fall)
    (rwl_start, row_fall, row_rise, row_bitlines, all_fall, all_rise, all_bitlines, release, pre_fall) = (
        t + shift for t in (rwl_start, row_fall, row_rise, row_bitlines, all_fall, all_rise, all_bitlines,
                            release, pre_fall))

    wwl_all, wwl_row, rwl = Wave(0.0, edge), Wave(0.0, edge), Wave(0.0, edge)
    wbl, wblb, pre_n, hold = Wave(supply, edge), Wave(supply, edge), Wave(supply, edge), Wave(supply, edge)
    for start, stored in ((all_bitlines, neighbours), (row_bitlines, value)):
        wbl.to(start, supply * stored)
        wblb.to(start, supply * (1 - stored))
    for wave in (wwl_all, wwl_row):
        wave.to(all_rise, supply)
        wave.to(all_fall, 0.0)
    wwl_row.to(row_rise, supply)
    wwl_row.to(row_fall, 0.0)
    hold.points += [(pre_fall, supply), (pre_fall + 1e-3, 0.0)]
    if precharge:
        pre_n.to(pre_fall, 0.0)
    released = pre_n.to(release, supply) if precharge else release + edge / 2
    rwl_at = rwl.to(rwl_start, supply)
    events = {"release": released, "rwl": rwl_at, "end": rwl_at + WINDOW_NS}
    waves = {name: wave.text() for name, wave in (("wwl_all", wwl_all), ("wwl_row", wwl_row), ("rwl", rwl),
                                                   ("wbl", wbl), ("wblb", wblb), ("pre_n", pre_n),
                                                   ("hold", hold))}
    return waves, events, events["end"] + edge


def read_pattern(run, name, value, neighbours, access_ns, precharge=True):
    """One read; returns its time in ns, its traces and its events."""
    timing = timing_of(run)
    waves, events, stop = stimulus(run.supply, timing, access_ns, value, neighbours, precharge)
    nodes = {"WWL": "wwl_all", f"WWL[{ROW}]": "wwl_row", "RWL": "0", f"RWL[{ROW}]": "rwl", "WBL[0]": "wbl",
             "WBLB[0]": "wblb", "RBL[0]": "rbl", "PRE_N": "pre_n", "VDD": "vdd", "VSS": "vss"}
    folder, _ = run.deck("access.sp.j2", name, ports=column_ports(nodes), row=ROW,
                         tstep=f"{timing.edge_ns / ACCESS_STEPS_PER_EDGE * 1e-9:.6g}", stop=f"{stop * 1e-9:.6g}",
                         tmax=f"{MAX_STEP_NS * 1e-9:.6g}",
                         **waves)
    time, trace = sim.table(folder / "access.txt", ["rwl", "pre_n", "rbl", "qb"])
    return time * 1e9, trace, events


def read_figures(time, trace, events, value, supply):
    """Figures of one read from its trace: the decision, the levels and QB when RWL rises."""
    release, rwl_at, end = events["release"], events["rwl"], events["end"]
    rbl = trace["rbl"]
    figures = {"rbl_low_mv": 1000 * lowest_between(time, rbl, release, rwl_at),
               "rbl_swing_mv": 1000 * float(np.interp(rwl_at + SWING_AFTER_NS, time, rbl)),
               "rbl_end_mv": 1000 * float(np.interp(end, time, rbl)),
               "qb_v": float(np.interp(rwl_at, time, trace["qb"]))}
    if value == 0:
        taken, reason = read_zero(time, rbl, release, rwl_at, WINDOW_NS, READ_LEVEL)
        if taken is not None:
            figures["time_ns"] = taken
    else:
        _, reason = read_one(time, rbl, release, rwl_at, WINDOW_NS, READ_LEVEL, supply)
    return figures, reason


def access(run, precharge=True):
    """Reads of ROW with both neighbour patterns for a 0 and the leakiest one for a 1.

    A failed read prints its reason and leaves time_ns out, so that signoff's read_access row
    fails as not measured. With precharge False, PRE_N is held high throughout."""
    supply = run.supply
    access_ns = access_limit_ns(run.kit.name)
    found, reasons = {}, {}
    for name, value, neighbours in PATTERNS:
        time, trace, events = read_pattern(run, name, value, neighbours, access_ns, precharge)
        found[name], reasons[name] = read_figures(time, trace, events, value, supply)

    figures = {}
    for name, values in found.items():
        for key, number in values.items():
            figures[f"{name}_{key}"] = number
    figures["rbl_before_rwl_mv"] = worst({name: found[name]["rbl_low_mv"] for name in ("read0_most", "read1_most")},
                                         "min")[1]
    zero_at_swing = worst({name: found[name]["rbl_swing_mv"] for name in ("read0_least", "read0_most")}, "max")[1]
    figures["swing_mv"] = found["read1_most"]["rbl_swing_mv"] - zero_at_swing
    notes = [f"{name}: {reason}" for name, reason in reasons.items() if reason]
    if not notes:
        _, figures["time_ns"] = worst({name: found[name]["time_ns"] for name in ("read0_least", "read0_most")}, "max")
    else:
        notes.append("no access time is printed, because a read failed")
    order = sorted(figures, key=lambda key: (key not in ("time_ns", "rbl_before_rwl_mv", "swing_mv"), key))
    return Figures({key: figures[key] for key in order}, notes=notes)
