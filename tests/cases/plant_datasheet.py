"""A signoff run of sram8t_sky130 with every source of the datasheet, written into a test's own
folder at test time.

The figures are made up and follow the formats of signoff's report.json and values.csv. The
project's own configuration, designs file and sizing report are copied, so that the rows and
sizes are the real ones. The project and the run lie in folders of their own, as a clone that
made a run lies beside the project."""

import hashlib
import json
import shutil
import tomllib
from pathlib import Path

import klayout.db as kdb
import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
KIT = "sky130A"
CONFIG = "sram8t_sky130"
RUN = "case-1"
SUPPLY = 0.9
CORNERS = [f"{p}_{t}" for p in ("tt", "ss", "ff", "sf", "fs") for t in ("m40", "27", "125")]
# outlines in um, as the layouts of run so-11 measured
OUTLINES = {"sram8t_cell": (5.53, 4.245), "sram8t_col16": (20.21, 82.735), "sram8t_array_8x8": (59.69, 48.775),
            "sram8t_array_12x8": (59.69, 65.755), "sram8t_array_13x9": (65.99, 70.0),
            "sram8t_array_16x16": (105.47, 82.735)}
LIBERTY_CASE = Path(__file__).resolve().parent / "liberty" / "sram8t_col16__tt_27.lib"
PENDING = """\
# pending rows of the planted project
sram8t_sky130:lvs:sram8t_tap              tool: the case's tap strip has no device
sram8t_sky130:spec:pattern_errors         no pattern bench in the case
sram8t_sky130:spec:pattern_bits           no pattern bench in the case
sram8t_sky130:faults:read_stack_double_l  not caught in the case, kept as a miss
frieze:view:datasheet                     the case's datasheet is not committed
"""
TESTS = '''\
import pytest


@pytest.mark.xfail(reason="listed miss: the case's planted miss on sky130A", strict=True)
def test_planted_miss():
    assert False


@pytest.mark.xfail(reason="listed miss: the case's planted miss on ihp-sg13g2", strict=True)
def test_other_kit():
    assert False


@pytest.mark.xfail(reason="a flaky case that is not a listed miss")
def test_not_listed():
    assert False
'''


def liberty_path(project, corner):
    return project / "views" / KIT / "liberty" / f"sram8t_array_16x16__{corner}.lib"


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def specification():
    rows = []
    for name in (f"signoff/{CONFIG}.limits.toml", f"signoff/{CONFIG}.toml"):
        rows += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    return rows


def values_of(spec, index):
    """Made-up figures of a row at its corners, all inside its limit."""
    if spec["name"] == "cell_area":
        width, height = OUTLINES["sram8t_cell"]
        return [("the bounding box of sram8t_cell", width * height)]
    if "samples" in spec and "statistic" in spec:
        where = f"{spec['corners'][0]}, 3sigma of {spec['samples']} samples"
        low = 2.5 * spec["min"] + index
        return [(where, low), (where, low + 61.234)]
    if "samples" in spec:
        base = 2.0 * spec["min"] + 1.5 if "min" in spec else 0.5 * spec["max"]
        return [(f"{spec['corners'][0]} sample {k}", round(base * (1 + 0.01 * ((7 * k) % 13)), 6))
                for k in range(1, spec["samples"] + 1)]
    corners = spec.get("corners", CORNERS)
    if "min" in spec:
        base = 2.0 * spec["min"] + 1.5
    elif "max" in spec:
        base = 0.5 * spec["max"]
    else:
        base = 10.0 + index
    return [(corner, round(base * (1 + 0.03 * ((7 * k) % 11)), 6)) for k, corner in enumerate(corners)]


def row_text(spec, found, unmet_corner=None):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    numbers = [value for _, value in found]
    if "min" in spec:
        bound, worst_value = f"at least {spec['min']:g}", min(numbers)
    elif "max" in spec:
        bound, worst_value = f"at most {spec['max']:g}", max(numbers)
    else:
        bound, worst_value = "no limit", numbers[0]
    where = next(where for where, value in found if value == worst_value)
    text = f"{worst_value:.6g}{unit} ({bound}) at {where}"
    if spec["name"] != "cell_area":
        text += f"; {len(found)} value{'s' if len(found) > 1 else ''} from {min(numbers):.5g} to {max(numbers):.5g}"
    if unmet_corner:
        text += ", 1 outside"
    return text


def plant_layouts(run):
    inputs = {}
    for cell, (width, height) in OUTLINES.items():
        layout = kdb.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(cell)
        top.shapes(layout.layer(235, 4)).insert(kdb.DBox(0, 0, width, height))
        top.shapes(layout.layer(65, 20)).insert(kdb.DBox(0.5, 0.5, width / 3, height / 3))
        path = run / "build" / KIT / "gds" / f"{cell}.gds"
        path.parent.mkdir(parents=True, exist_ok=True)
        layout.write(str(path))
        inputs[f"build/{KIT}/gds/{cell}.gds"] = sha256(path)
    return inputs


def plant_hold(folder):
    """Butterfly sweeps of a symmetric latch with its trip point at half the supply."""
    folder.mkdir(parents=True, exist_ok=True)
    sweep = np.linspace(-0.09, 0.99, 200)
    other = SUPPLY / (1 + np.exp((sweep - SUPPLY / 2) / 0.03))
    table = np.column_stack([sweep, sweep, sweep, other])
    np.savetxt(folder / "q_forced.txt", table)
    np.savetxt(folder / "qb_forced.txt", table)


def plant_read(folder, falls):
    """An access trace: RWL rises at 50 ns, and RBL falls from the supply to 0 V over falls ns
    from there, or holds when falls is None."""
    folder.mkdir(parents=True, exist_ok=True)
    time = np.linspace(0.0, 75e-9, 1501)
    rwl = np.interp(time, [0, 49.9e-9, 50.1e-9, 75e-9], [0, 0, SUPPLY, SUPPLY])
    pre_n = np.full_like(time, SUPPLY)
    if falls is None:
        rbl = np.full_like(time, 0.88)
    else:
        rbl = np.interp(time, [0, 50e-9, (50 + falls) * 1e-9, 75e-9], [SUPPLY, SUPPLY, 0.0, 0.0])
    qb = np.full_like(time, SUPPLY)
    columns = []
    for trace in (rwl, pre_n, rbl, qb):
        columns += [time, trace]
    np.savetxt(folder / "access.txt", np.column_stack(columns))


def plant(root, unmet=None, slower="read0_most", pattern=False, pattern_errors=None):
    """Write the project and the run under root; returns (project, run).

    unmet names a row that fails at one corner, slower the read of 0 that is slower, pattern
    gives the pattern rows figures and their bench's logs, and pattern_errors maps a read of the
    pattern test to its wrong bits at tt_27. The case's column Liberty is written at every corner
    as that of sram8t_array_16x16."""
    root = Path(root)
    project, run = root / "project", root / "run"
    for name in (f"signoff/{CONFIG}.toml", f"signoff/{CONFIG}.limits.toml", f"designs/{KIT}.toml", "doc/sizing.md"):
        (project / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, project / name)
    pending = PENDING
    if pattern:
        pending = "\n".join(line for line in pending.splitlines() if "pattern" not in line) + "\n"
    if unmet:
        pending += f"{CONFIG}:spec:{unmet}  the case's planted miss of {unmet}\n"
    (project / "signoff" / "pending").write_text(pending)
    (project / "tests").mkdir()
    (project / "tests" / "test_case.py").write_text(TESTS)

    spec_folder = run / "build" / "signoff" / CONFIG / "spec"
    spec_folder.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    items, notes = [], []
    for index, spec in enumerate(specification()):
        name = spec["name"]
        if name.startswith("pattern") and not pattern:
            items.append({"name": name, "status": "fail", "text": "there is no [[bench]] named pattern yet",
                          "pending": "no pattern bench in the case"})
            continue
        if name == "pattern_errors":
            found = [(corner, float(sum((pattern_errors or {}).values()) if corner == "tt_27" else 0))
                     for corner in spec["corners"]]
        elif name == "pattern_bits":
            found = [(corner, 128.0) for corner in spec["corners"]]
        else:
            found = values_of(spec, index)
        unmet_corner = None
        if name == unmet:
            corner, value = found[-1]
            unmet_corner = corner
            found[-1] = (corner, spec["min"] - 7.5 if "min" in spec else spec["max"] + 7.5)
        for where, value in found:
            where_text = f'"{where}"' if "," in where else where
            lines.append(f"{name},{where_text},{value!r},{spec.get('unit', '')},layout")
        text = row_text(spec, found, unmet_corner)
        if spec.get("stretch"):
            status = "met" if "min" in spec or "max" in spec else "measured"
            notes.append(f"stretch row {name}, {status}: {text}")
        else:
            failing = unmet_corner is not None or (name == "pattern_errors" and pattern_errors)
            item = {"name": name, "status": "fail" if failing else "pass", "text": text}
            if unmet_corner:
                item["pending"] = f"the case's planted miss of {unmet}"
            items.append(item)
    (spec_folder / "values.csv").write_text("\n".join(lines) + "\n")
    values = {}
    for line in lines[1:]:
        values.setdefault(line.split(",")[0], []).append(line)

    # the hold sweep at the corner of the least hold SNM, and the reads at the slowest corner
    rows = {spec["name"]: spec for spec in specification()}
    hold = dict(values_of(rows["hold_snm"], 0))
    plant_hold(spec_folder / "hold" / min(hold, key=hold.get) / f"hold_snm_{SUPPLY:.4f}")
    index = [spec["name"] for spec in specification()].index("read_access")
    access = dict(values_of(rows["read_access"], index))
    if unmet == "read_access":
        access[CORNERS[-1]] = rows["read_access"]["max"] + 7.5
    corner = max(access, key=access.get)
    folder = spec_folder / "access" / corner
    faster = {"read0_least": "read0_most", "read0_most": "read0_least"}[slower]
    times = {slower: access[corner], faster: access[corner] - 0.25}
    for read, falls in ((slower, times[slower]), (faster, times[faster]), ("read1_most", None)):
        plant_read(folder / read, falls)
    (folder / "command.log").write_text(
        f"time_ns = {access[corner]:.6g}\n" + "".join(f"{read}_time_ns = {time:.6g}\n" for read, time in times.items()))

    if pattern:
        for corner in rows["pattern_errors"]["corners"]:
            reads = {f"{p}_row{r}": 0 for p in ("checker", "inverse", "zeros", "ones") for r in (0, 15)}
            reads["inner_row1"] = 0
            if corner == "tt_27":
                reads.update(pattern_errors or {})
            folder = spec_folder / "pattern" / corner
            folder.mkdir(parents=True)
            (folder / "command.log").write_text(
                f"errors = {sum(reads.values())}\nbits_read = 128\n"
                + "".join(f"{read}_errors = {count}\n" for read, count in reads.items()))

    text = LIBERTY_CASE.read_text()
    for corner in CORNERS:
        temperature = corner.split("_")[1].replace("m", "-")
        path = liberty_path(project, corner)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text.replace("nom_temperature : 27 ;", f"nom_temperature : {temperature} ;")
                        .replace("cell (sram8t_col16)", "cell (sram8t_array_16x16)"))

    inputs = plant_layouts(run)
    faults = [{"name": "q_qb_short", "status": "pass", "text": "caught by lvs:sram8t_cell: the ports Q and QB are shorted"},
              {"name": "read_stack_double_l", "status": "fail",
               "text": "no item of spec:read_access went from pass to fail"}]
    lvs = [{"name": cell, "status": "pass", "text": "devices and ports match"} for cell in OUTLINES]
    lvs.append({"name": "sram8t_tap", "status": "fail", "text": "the schematic holds no device",
                "pending": "tool: the case's tap strip has no device"})
    figures = {f"{cell}.area_um2": width * height for cell, (width, height) in OUTLINES.items()}
    report = {
        "version": "1.6c", "name": CONFIG, "top": None, "verdict": "OPEN", "release": False, "not_run": [],
        "figures": figures,
        "checks": {
            "lock": {"status": "pass", "seconds": 0.1, "items": [], "figures": {}, "notes": []},
            "drc": {"status": "pass", "seconds": 1.0, "items": [{"name": cell, "status": "pass", "text": "no violation"}
                                                                  for cell in OUTLINES], "figures": {}, "notes": []},
            "lvs": {"status": "open", "seconds": 1.0, "items": lvs, "figures": {}, "notes": []},
            "pex": {"status": "pass", "seconds": 1.0, "items": [{"name": cell, "status": "pass", "text": "extracted"}
                                                                  for cell in OUTLINES], "figures": {}, "notes": []},
            "spec": {"status": "open", "seconds": 1.0, "items": items, "figures": {}, "notes": notes},
            "faults": {"status": "open", "seconds": 1.0, "items": faults, "figures": {}, "notes": []},
        },
        "inputs": inputs,
    }
    (run / "build" / "signoff" / CONFIG / "report.json").write_text(json.dumps(report, indent=1))
    return project, run
