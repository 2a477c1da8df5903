"""Extracted netlists of cells built with candidate sizes, for sizing.

The cells are built into a folder of their own, which holds a copy of the kit's signoff
configuration, and `signoff extract` extracts them there, so that sizing simulates the same
kind of netlist that signoff's benches do."""

import shutil
import subprocess
import sys
from pathlib import Path

from frieze_tile.sim import SimulationError
from frieze_tile.sizes import FOOT
from frieze_tile.timing import timing_text

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = {"sky130A": "sram8t_sky130", "ihp-sg13g2": "sram8t_sg13g2"}
ROLES = ("pu", "pd", "ax", "rdg", "rda", "pre")


def um(nm):
    return f"{nm / 1000:.2f}" if nm % 10 == 0 else f"{nm / 1000:.3f}"


def sizes_text(kit_name, sizes, timing, comments=()):
    """A sizes file of the designs folder's form: comment lines, the kit, the roles and the rules."""
    lines = [f"# {line}" if line else "#" for line in comments]
    lines.append(f'kit = "{kit_name}"')
    for role in ROLES:
        if role == "pre" and "fn" in sizes.devices:
            lines += ["", "[foot]"]
            for key, (name, _) in FOOT.items():
                size = sizes[name]
                lines.append(f"{key} = {{ w_um = {um(size.w)}, l_um = {um(size.l)}, fingers = {size.fingers} }}")
        size = sizes[role]
        lines += ["", f"[{role}]", f"w_um = {um(size.w)}", f"l_um = {um(size.l)}"]
        if role == "pre":
            lines.append(f"fingers = {size.fingers}")
    lines += ["", timing_text(timing).rstrip("\n")]
    return "\n".join(lines) + "\n"


def extract(kit, sizes, timing, folder, cells, config=None):
    """Build cells with sizes in folder and extract them by the kit's release-1 configuration or
    the one named; returns {cell: path of its netlist}."""
    folder = Path(folder).resolve()
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "signoff").mkdir(parents=True)
    config = config or CONFIGS[kit.name]
    for path in (ROOT / "signoff").glob(f"{config}*.toml"):
        shutil.copy(path, folder / "signoff" / path.name)
    sizes_file = folder / "sizes.toml"
    sizes_file.write_text(sizes_text(kit.name, sizes, timing))

    build = subprocess.run([sys.executable, "-m", "frieze_tile", "build", "--kit", kit.name, "--sizes",
                            str(sizes_file), "--out", str(folder / "build"), "--cells", ",".join(cells)],
                           cwd=ROOT, capture_output=True, text=True)
    if build.returncode != 0:
        raise SimulationError(f"build of {', '.join(cells)} in {folder} failed: {build.stderr.strip()}")
    signoff = shutil.which("signoff")
    if signoff is None:
        raise SimulationError("signoff is not on PATH, so the candidate cannot be extracted")
    done = subprocess.run([signoff, "extract", f"signoff/{config}.toml", *cells], cwd=folder,
                          capture_output=True, text=True)
    (folder / "extract.log").write_text(done.stdout + done.stderr)
    paths = {cell: folder / "build" / "extracted" / f"{cell}.spice" for cell in cells}
    missing = [cell for cell, path in paths.items() if not path.is_file()]
    if done.returncode != 0 or missing:
        raise SimulationError(f"signoff extract in {folder} failed (exit {done.returncode}), no netlist of "
                              f"{', '.join(missing) or 'some cell'}: see {folder / 'extract.log'}")
    return paths
