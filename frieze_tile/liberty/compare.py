"""Comparison of a Liberty file's delay and slew tables with fresh ngspice runs, one grid point per arc.

The fresh runs do not start from stored states as the characterisation does: every cell starts
at 1, and each read first writes its 0 through WWL and the bitlines, as the array is used. A
precharge arc starts from a RBL that such a read has discharged."""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from frieze_tile import sim
from frieze_tile.array import LIVE, TAP
from frieze_tile.build import array_plan
from frieze_tile.errors import InputError
from frieze_tile.liberty import measure, reader
from frieze_tile.liberty.characterise import (ARC_STEP_NS, COARSE, FINE, PRECHARGE_GAP_NS, PRECHARGE_NS,
                                              READ_WAIT_NS, SETUP_SPAN, WINDOW_TOLERANCE_NS, WRITTEN,
                                              constant, edge_of,
                                              node, on_grid, pwl, ramp, stored, transient, writes)
from frieze_tile.measure import MeasureError

# bounds of the models group's arcs check, used here as they stand in for it
ERROR_PCT = 5.0
ERROR_NS = 0.002
# a constraint shortened by this share of its size, and by at least twice the fine step of the
# setup search, must disturb the write
SHORTER = 0.3
LEAST_SHORTER_NS = 2 * (SETUP_SPAN[1] - SETUP_SPAN[0]) / (COARSE - 1) / (FINE - 1)
# the read that discharges RBL before a precharge arc keeps RWL high this long
DISCHARGE_NS = 30.0
DISCHARGED_PCT = 2.0
WATCH = 3


# the sampled comparison on a whole array takes the middle point of every table
MIDDLE = (1, 1)


def stop_time(start, delay, slew):
    """End of a fresh run in ns: WATCH times the table's delay and slew (and 1 ns) past the input
    edge, rounded up onto the grid of every transient's stop."""
    return on_grid(start + WATCH * (delay + slew + 1.0))


def within(table_ns, fresh_ns):
    return abs(table_ns - fresh_ns) <= max(ERROR_PCT / 100 * abs(fresh_ns), ERROR_NS)


def arcs_of(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"Liberty file {path} is missing")
    top = reader.parse(path.read_text(errors="replace"), str(path))
    found = reader.arcs(top.one("cell", cell_name))
    if not found:
        raise InputError(f"{path}: cell {cell_name} has no delay table")
    return found


def column(pin):
    return int(pin[pin.index("[") + 1:-1])


def grid_point(k, slews, loads):
    """The grid point compared for the k-th arc, so that the arcs go round the whole grid."""
    return k % len(slews), (k // len(slews)) % len(loads)


def write_zero(job, row, col, at):
    """Waves that write 0 into (row, col) from a start where every cell stores 1.

    Returns the waves, their end and the time WWL falls through half the supply."""
    supply, edge, pulse = job.supply, job.timing.edge_ns, job.timing.write_pulse_ns
    rise = at + 2 * edge
    fall = rise + edge + pulse
    back = fall + 2 * edge
    waves = {f"WWL[{row}]": pwl([(0, 0), (rise, 0), (rise + edge, supply), (fall, supply), (fall + edge, 0)]),
             f"WBL[{col}]": pwl([(0, supply), (at, supply), (at + edge, 0), (back, 0), (back + edge, supply)]),
             f"WBLB[{col}]": pwl([(0, 0), (at, 0), (at + edge, supply), (back, supply), (back + edge, 0)])}
    return waves, back + edge, fall + edge / 2


def beside_tap(kit_name, rows, cols):
    """The live column nearest the middle of an array whose RBL has a tap strip beside it, as the
    slice that characterises the array has."""
    columns = array_plan(kit_name, rows, cols).columns
    found = [index for (kind, _, index), (after, _, _) in zip(columns, columns[1:]) if kind == LIVE and after == TAP]
    if not found:
        raise InputError(f"no live column of a {rows} by {cols} array has a tap strip beside its RBL")
    return min(found, key=lambda col: (abs(col - (cols - 1) / 2), col))


def sample(arcs, col):
    """One arc of each kind of arcs: the read of row 0 and the precharge, both on column col."""
    wanted = [("RWL[0]", f"RBL[{col}]"), ("PRE_N", f"RBL[{col}]")]
    missing = [f"{pin} to {output}" for pin, output in wanted if (pin, output) not in arcs]
    if missing:
        raise InputError(f"no arc {', '.join(missing)} in the Liberty")
    return {key: arcs[key] for key in wanted}


def plan(job, arcs, point=None):
    """One run for each arc: (key, grid point, changed waves, input pin, output pin, senses, start of the edge).

    Every arc is compared at point where it is given, else the arcs go round the grid."""
    entries = []
    for k, ((pin, output), tables) in enumerate(sorted(arcs.items())):
        kind = "cell_fall" if "cell_fall" in tables else "cell_rise"
        slews, loads, _ = tables[kind]
        i, j = point or grid_point(k, slews, loads)
        col = column(output)
        duration = measure.ramp_time(slews[i])
        if pin.startswith("RWL["):
            row = int(pin[pin.index("[") + 1:-1])
            waves, done, written = write_zero(job, row, col, 0.5)
            edge = job.timing.edge_ns
            # the read comes no sooner than the write-to-read time after WWL falls, since the cell
            # is still settling before it (a read 34% slow at ss_m40 on sky130A, run liberty-arrays-2)
            start = max(done + 2 * edge + PRECHARGE_NS + READ_WAIT_NS, written + job.timing.write_to_read_ns)
            release = start - edge - READ_WAIT_NS
            waves["PRE_N"] = pwl([(0, job.supply), (done, job.supply), (done + edge, 0.0), (release, 0.0),
                                  (release + edge, job.supply)])
            waves[pin] = ramp(start, duration, 0.0, job.supply)
            entries.append(((pin, output), kind, (i, j), waves, True, False, start))
        elif pin == "PRE_N":
            waves, done, _ = write_zero(job, 0, col, 0.5)
            read = done + 1.0
            release = read + DISCHARGE_NS
            edge = job.timing.edge_ns
            waves["RWL[0]"] = pwl([(0, 0), (read, 0), (read + edge, job.supply), (release, job.supply),
                                   (release + edge, 0)])
            start = release + edge + PRECHARGE_GAP_NS
            waves[pin] = ramp(start, duration, job.supply, 0.0)
            entries.append(((pin, output), kind, (i, j), waves, False, True, start))
        else:
            raise InputError(f"no fresh run for the arc {pin} to {output}")
    return entries


def compare(job, path, workers=1, pins=None, sampled=None):
    """Lines of (text, within bounds) for the delay and the slew of every arc of job's cell, of
    the arcs from the related pins named in pins, or of one arc of each kind on the column
    sampled."""
    arcs = arcs_of(path, job.cell)
    if pins is not None:
        arcs = {key: tables for key, tables in arcs.items() if key[0] in pins}
        if not arcs:
            raise InputError(f"{path}: no arc from {', '.join(pins)}")
    if sampled is not None:
        arcs = sample(arcs, sampled)
    entries = plan(job, arcs, MIDDLE if sampled is not None else None)
    touched = sorted({port for entry in entries for port in entry[3]})
    levels = job.levels()
    quiet = {port: constant(levels[port]) for port in touched}

    supply = job.supply
    all_waves = {port: constant(level) for port, level in levels.items()}
    values = {(r, c): 1 for r in range(job.rows) for c in range(job.cols)}
    ic = stored(job, values) + " " + " ".join(f"v({node(f'RBL[{c}]')})={supply:.6g}" for c in range(job.cols))

    def run_of(index):
        (pin, output), kind, (i, j), waves, in_rising, out_rising, start = entries[index]
        tables = arcs[(pin, output)]
        loads = tables[kind][1]
        slew_kind = "fall_transition" if kind == "cell_fall" else "rise_transition"
        # the run lasts WATCH times the table's delay and slew past the input edge, because a
        # breakpoint on the output would also stop the write and the read before the edge
        stop = stop_time(start, tables[kind][2][i, j], tables[slew_kind][2][i, j])
        alter = [f"alter @v{node(port)}[pwl] = [ {waves.get(port, quiet[port])} ]" for port in touched]
        return transient(f"arc_{index}.txt", [f"v({node(pin)})", f"v({node(output)})"], 0.01, stop,
                         ARC_STEP_NS, alter=alter + [f"alter cload_{column(output)} {loads[j] * 1e-12:.6g}"])

    def judge(folder, index):
        (pin, output), kind, (i, j), waves, in_rising, out_rising, start = entries[index]
        slews, loads, _ = arcs[(pin, output)][kind]
        t, trace = sim.table(folder / f"arc_{index}.txt", ["in", "out"])
        t = t * 1e9
        if out_rising:
            before = float(trace["out"][t <= start][-1])
            if before > DISCHARGED_PCT / 100 * supply:
                raise MeasureError(f"{pin} to {output}: RBL was at {before:.3f} V, not discharged, "
                                   f"when PRE_N began to fall")
        fresh_delay = measure.delay(t, trace["in"], trace["out"], supply, in_rising, out_rising)
        crossing = measure.crossing(t, trace["in"], supply / 2, in_rising)
        fresh_slew = measure.slew(t, trace["out"], supply, out_rising, after=crossing)
        lines = []
        slew_kind = "fall_transition" if kind == "cell_fall" else "rise_transition"
        for what, fresh in ((kind, fresh_delay), (slew_kind, fresh_slew)):
            table_value = float(arcs[(pin, output)][what][2][i, j])
            error = 100 * (table_value - fresh) / fresh
            lines.append((f"{pin} to {output} {what} at slew {slews[i]:g} ns, load {loads[j]:g} pF: "
                          f"table {table_value:.4f} ns, ngspice {fresh:.4f} ns ({error:+.1f}%)",
                          within(table_value, fresh)))
        return lines

    # the runs are shared out among decks, one for each worker, since every run starts alike
    shares = [list(range(len(entries)))[w::workers] for w in range(max(1, min(workers, len(entries))))]

    def run(share):
        first = entries[share[0]]
        waves = dict(all_waves)
        waves.update(first[3])
        name = f"fresh_{share[0]}"
        folder = job.deck(name, "fresh runs of the arcs", waves, [run_of(k) for k in share], ic,
                          loads=[(f"load_{c}", node(f"RBL[{c}]"), "1e-15") for c in range(job.cols)])
        return [line for k in share for line in judge(folder, k)]

    with ThreadPoolExecutor(max_workers=len(shares)) as pool:
        results = list(pool.map(run, shares))
    return [line for lines in results for line in lines]


def constraint_cases(job, path, written=WRITTEN):
    """(kind, value, setup, hold) of each check of writing into the cell written (row, column),
    from the stated setup and hold: a setup with the data held (hold None), and a hold with the data
    arriving at the stated setup of the same value."""
    top = reader.parse(Path(path).read_text(errors="replace"), str(path))
    found = reader.constraints(top.one("cell", job.cell))
    row, col = written
    stated = {}
    for kind, timing_type in (("setup", "setup_falling"), ("hold", "hold_falling")):
        for value in (0, 1):
            key = (f"WBL[{col}]", f"WWL[{row}]", timing_type, edge_of(kind, value))
            if key not in found:
                raise InputError(f"{path}: no {timing_type} of {key[0]} against {key[1]} for its {key[3]} edge")
            stated[(kind, value)] = found[key]
    return [(kind, value, stated[("setup", value)], stated[("hold", value)] if kind == "hold" else None)
            for kind in ("setup", "hold") for value in (0, 1)]


def shortened(stated):
    """A constraint just past its stated value: SHORTER of its size shorter, and at least
    LEAST_SHORTER_NS."""
    return stated - max(SHORTER * abs(stated), LEAST_SHORTER_NS)


def constraint_check(job, kind, value, setup, hold, written=WRITTEN):
    """(text, as expected) of fresh writes at the stated constraints.

    A setup is written with the data held: the write passes at the stated setup and fails when it
    is shortened. A hold is written with the data valid only from the stated setup before WWL
    falls: the write passes at the stated hold and fails when the hold is shortened, at most to a
    window of one edge, the shortest that the design's edges draw. Where the stated setup and hold
    leave a window of one edge or less, every drawn window of one edge that covers it must write:
    the one that starts at the stated setup and the one that ends at the stated hold."""
    row, col = written
    edge = job.timing.edge_ns
    title = f"check of the {kind} of writing {value} into row {row}, column {col}"
    what = f"{kind} of writing {value} into row {row}, column {col}"
    if kind == "setup":
        short = shortened(setup)
        results = writes(job, row, col, value, [(setup, None), (short, None)], f"check_{kind}{value}", title)
        return (f"{what}: the write {said(results[0])} at the stated {setup:g} ns and {said(results[1])} at "
                f"{round(short, 6):.4g} ns", results == [True, False])
    if kind != "hold":
        raise InputError(f"no constraint {kind!r}")
    window = setup + hold
    if window <= edge + WINDOW_TOLERANCE_NS:
        windows = [(setup, edge - setup), (edge - hold, hold)]
        results = writes(job, row, col, value, windows, f"check_{kind}{value}", title)
        return (f"{what}: the stated setup of {setup:g} ns and hold of {hold:g} ns leave the data a window of "
                f"{window:.4g} ns, no longer than one edge of {edge:g} ns, so no shorter hold can be drawn; the "
                f"write {said(results[0])} with the data valid for one edge from the stated setup and "
                f"{said(results[1])} with it valid for one edge up to the stated hold", all(results))
    short = max(shortened(hold), edge - setup)
    results = writes(job, row, col, value, [(setup, hold), (setup, short)], f"check_{kind}{value}", title)
    return (f"{what}, the data valid only from the stated setup of {setup:g} ns before WWL falls: the write "
            f"{said(results[0])} at the stated {hold:g} ns and {said(results[1])} at {round(short, 6):.4g} ns",
            results == [True, False])


def said(passed):
    return "passes" if passed else "fails"


def constraint_checks(job, path, written=WRITTEN):
    """Lines of (text, as expected) for each constraint of the written cell."""
    return [constraint_check(job, *case, written) for case in constraint_cases(job, path, written)]
