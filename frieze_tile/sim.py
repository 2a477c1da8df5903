"""Batch ngspice runs through spicelib, one thread each, in a folder of their own."""

import os
import re
import shutil
from pathlib import Path

import jinja2
import numpy as np
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from frieze_tile.errors import InputError

TEMPLATES = Path(__file__).resolve().parent / "benches"
DONE = "frieze run complete"
# lines of an ngspice log that void a run
FAILURES = re.compile(r"^\s*(error|fatal)|simulation\(s\) aborted|timestep too small|no such vector"
                      r"|doAnalyses|singular matrix|cannot open|could not find|not available or has zero length"
                      r"|failed!\s*$", re.IGNORECASE | re.MULTILINE)


# what ngspice prints where a 'stop when' breakpoint ends a transient
STOPPED = re.compile(r"^\s*(doAnalyses: pause requested|tran simulation interrupted)\s*$", re.MULTILINE)


class SimulationError(RuntimeError):
    """An ngspice run that did not finish cleanly, or left output that cannot be read."""


def render(template, **values):
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    return env.get_template(template).render(done=DONE, **values)


def model_header(kit, process, temp):
    """Models of one process corner, for schematic runs outside signoff (sizing, second methods).

    The corner library and its section are those that signoff's own header names."""
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise InputError(f"process corner {process!r} is not one of tt, ss, ff, sf, fs")
    lib = kit.root("models") / kit.spice["lib"]
    section = kit.spice["section"].format(process=process)
    return f"* {kit.name} {process} {temp} C\n.lib {lib} {section}\n.temp {temp}\n"


def run(deck, folder, kit, name, stops=False):
    """Write deck as folder/name.sp, run ngspice in batch there and return the log text.

    The kit's .spiceinit is copied beside the deck where the kit has one. A non-zero exit, a
    log line that voids the run, or a log without the deck's closing echo fails. With stops,
    the lines that a 'stop when' breakpoint prints are expected and pass."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    # one thread a run; the kit's .spiceinit finds its modules through PDK
    os.environ["OMP_NUM_THREADS"] = "1"
    os.environ["PDK"] = kit.name
    if "init" in kit.spice:
        shutil.copyfile(kit.root("models") / kit.spice["init"], folder / ".spiceinit")
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    NGspiceSimulator.set_compatibility_mode("")
    code = NGspiceSimulator.run(path.resolve(), cwd=folder, exe_log=True)
    log_path = folder / f"{name}.log"
    log = log_path.read_text(errors="replace") if log_path.is_file() else ""
    console = folder / f"{name}.exe.log"
    console_text = console.read_text(errors="replace") if console.is_file() else ""
    text = log + console_text
    checked = STOPPED.sub("", text) if stops else text
    bad = FAILURES.search(checked)
    if code != 0 or bad or DONE not in text:
        reason = bad.group(0).strip() if bad else (f"exit {code}" if code else "no closing echo")
        raise SimulationError(f"{folder / name}.sp failed: {reason} (log {log_path})")
    return text


def table(path, columns):
    """Columns of a wrdata file: the sweep or time, then one value column for each vector.

    wrdata writes a scale column before every vector; all of them must agree."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        raise SimulationError(f"{path} cannot be read: {err}") from None
    if data.shape[1] != 2 * len(columns) or len(data) < 2:
        raise SimulationError(f"{path}: {data.shape[1]} columns and {len(data)} rows, expected "
                              f"{2 * len(columns)} columns")
    scale = data[:, 0]
    for k in range(1, len(columns)):
        if not np.array_equal(data[:, 2 * k], scale):
            raise SimulationError(f"{path}: the scale columns differ")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: a value is not a number")
    return scale, {name: data[:, 2 * k + 1] for k, name in enumerate(columns)}


def values(text, names):
    """Numbers printed as 'name = value' by the deck; every name must appear once."""
    found = {}
    for name in names:
        hits = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
        if len(hits) != 1:
            raise SimulationError(f"{name}: printed {len(hits)} times, expected once")
        try:
            found[name] = float(hits[0])
        except ValueError:
            raise SimulationError(f"{name}: {hits[0]!r} is not a number") from None
    return found
