"""Timing rules of the design, read from the [timing] section of designs/<kit>.toml."""

import math
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

from frieze_tile.errors import InputError

SECTION = "timing"


@dataclass(frozen=True)
class Timing:
    """The rules that every bench, model and document of the array keeps, in ns.

    Inputs ramp linearly from rail to rail in edge_ns. Pulse widths and the times between
    two events are taken where the signals cross half the supply. The end of a read is the
    sample of RBL, at the latest the access limit after RWL rises, so a read may start up
    to read_end_max_ns less that limit after PRE_N is released."""

    edge_ns: float
    write_pulse_ns: float
    write_to_read_ns: float
    precharge_min_ns: float
    read_end_max_ns: float

    def rwl_wait_max_ns(self, access_ns):
        """Longest wait from PRE_N release to RWL rising, for a read sampled access_ns after RWL."""
        wait = self.read_end_max_ns - access_ns
        if wait <= 0:
            raise InputError(f"read_end_max_ns = {self.read_end_max_ns:g} leaves no time before a read "
                             f"sampled {access_ns:g} ns after RWL")
        return wait


NAMES = tuple(f.name for f in fields(Timing))

ABOUT = {
    "edge_ns": "time of every input edge, rail to rail",
    "write_pulse_ns": "WWL pulse width",
    "write_to_read_ns": "least time from WWL falling to RWL rising on the same row",
    "precharge_min_ns": "least PRE_N low time",
    "read_end_max_ns": "longest time from PRE_N release to the end of a read",
}


def timing_from(data, where):
    """Timing rules from the mapping of a [timing] section; where names it in errors."""
    if not isinstance(data, dict):
        raise InputError(f"{where}: section [{SECTION}] is missing")
    missing = [name for name in NAMES if name not in data]
    unknown = sorted(set(data) - set(NAMES))
    if missing or unknown:
        raise InputError(f"{where}: section [{SECTION}] must hold exactly {', '.join(NAMES)}"
                         + (f" (missing {', '.join(missing)})" if missing else "")
                         + (f" (unknown {', '.join(unknown)})" if unknown else ""))
    values = {}
    for name in NAMES:
        value = data[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise InputError(f"{where}: {SECTION}.{name} must be a positive number of ns, got {value!r}")
        values[name] = float(value)
    timing = Timing(**values)
    for name in ("write_pulse_ns", "precharge_min_ns", "write_to_read_ns"):
        if getattr(timing, name) <= timing.edge_ns:
            raise InputError(f"{where}: {SECTION}.{name} = {getattr(timing, name):g} must exceed "
                             f"edge_ns = {timing.edge_ns:g}")
    return timing


def load_timing(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"sizes file {path} is missing, so the timing rules cannot be read")
    try:
        data = tomllib.loads(path.read_text())
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as err:
        raise InputError(f"sizes file {path} is not valid TOML: {err}") from None
    return timing_from(data.get(SECTION), f"sizes file {path}")


def timing_text(timing):
    lines = [f"[{SECTION}]"]
    for name in NAMES:
        lines.append(f"# {ABOUT[name]}")
        lines.append(f"{name} = {getattr(timing, name):g}")
    return "\n".join(lines) + "\n"
