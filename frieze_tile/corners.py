"""Model headers of the kits' corners in the form of signoff's own, for runs outside signoff at
any transistor corner, resistor and capacitor corner, supply and mismatch seed."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

from frieze_tile.errors import InputError

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
# resistor and capacitor corners of each kit: typical, slow (more resistance and capacitance), fast
RESCAP = {"sky130A": ("typical", "high", "low"), "ihp-sg13g2": ("typ", "wcs", "bcs")}
# lines of a sky130A library section that pick the resistor and capacitor corner
SKY130_RESCAP = re.compile(r"parameters_(res|cap)_|rescap/")
SKY130_RESCAP_SECTIONS = {"high": "hh", "low": "ll"}


@dataclass(frozen=True)
class Crossing:
    kind: str
    process: str
    temp: int
    supply: float
    rescap: str
    seed: int = 0

    @property
    def corner(self):
        return f"{self.process}_{'m' if self.temp < 0 else ''}{abs(self.temp)}"

    @property
    def name(self):
        parts = [self.corner, self.rescap]
        if self.kind == "nominal":
            parts.append(f"{self.supply:g}v")
        if self.seed:
            parts.append(f"seed{self.seed}")
        return "_".join(parts)


def library_sections(path):
    """Lines of every .lib section of a SPICE model library, by section name."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise InputError(f"model library {path} cannot be read: {err}") from None
    sections, name = {}, None
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".lib" and len(words) == 2:
            name = words[1]
            sections[name] = []
        elif keyword == ".endl":
            name = None
        elif name is not None:
            sections[name].append(line)
    return sections


def section(sections, name, path):
    if name not in sections:
        raise InputError(f"model library {path} has no section {name}")
    return list(sections[name])


def sky130_models(root, crossing):
    """The lines of the kit's section of the process corner, with the resistor and capacitor lines
    of the section that pairs that corner with typical transistors, and include paths made absolute."""
    library = root / "libs.tech" / "combined" / "sky130.lib.spice"
    sections = library_sections(library)
    body = section(sections, crossing.process + ("_mm" if crossing.seed else ""), library)
    if crossing.rescap != "typical":
        wiring = [line for line in section(sections, SKY130_RESCAP_SECTIONS[crossing.rescap], library)
                  if SKY130_RESCAP.search(line)]
        places = [k for k, line in enumerate(body) if SKY130_RESCAP.search(line)]
        if not places or len(places) != len(wiring):
            raise InputError(f"model library {library}: {len(places)} resistor and capacitor lines in the "
                             f"transistor corner and {len(wiring)} in the {crossing.rescap} corner")
        for k, line in zip(places, wiring):
            body[k] = line
    lines = []
    for line in body:
        words = line.split()
        if not words or line.lstrip().startswith("*"):
            continue
        if words[0].lower() == ".include":
            lines.append(f".include {library.parent / words[1].strip(chr(34) + chr(39))}")
        else:
            lines.append(line.strip())
    return lines


def ihp_models(root, crossing):
    """The kit's corner libraries, each at its own section."""
    models = root / "libs.tech" / "ngspice" / "models"
    mismatch = "_mismatch" if crossing.seed else ""
    # the diode library has no skewed corners, so sf and fs take its typical one as signoff does
    diode = crossing.process if crossing.process in ("ss", "ff") else "tt"
    picks = (("cornerMOSlv.lib", f"mos_{crossing.process}{mismatch}"),
             ("cornerMOShv.lib", f"mos_{crossing.process}{mismatch}"),
             ("cornerRES.lib", f"res_{crossing.rescap}{mismatch}"),
             ("cornerCAP.lib", f"cap_{crossing.rescap}{mismatch}"),
             ("cornerHBT.lib", f"hbt_typ{mismatch}"),
             ("cornerDIO.lib", f"dio_{diode}"))
    lines = []
    for name, wanted in picks:
        path = models / name
        section(library_sections(path), wanted, path)
        lines.append(f".lib {path} {wanted}")
    bondpad = models / "sg13g2_bondpad.lib"
    if not bondpad.is_file():
        raise InputError(f"{bondpad} is missing")
    lines.append(f".include {bondpad}")
    return lines


MODELS = {"sky130A": sky130_models, "ihp-sg13g2": ihp_models}


def header(kit_name, crossing, root=None):
    """The model header of a crossing, in the form of signoff's own headers."""
    if kit_name not in MODELS:
        raise InputError(f"no model header for kit {kit_name!r}: use one of {', '.join(MODELS)}")
    if crossing.process not in PROCESSES:
        raise InputError(f"process corner {crossing.process!r} is not one of {', '.join(PROCESSES)}")
    if crossing.rescap not in RESCAP[kit_name]:
        raise InputError(f"{crossing.rescap!r} is not a resistor and capacitor corner of {kit_name}: use one of "
                         f"{', '.join(RESCAP[kit_name])}")
    if root is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise InputError(f"PDK_ROOT is not set, so the models of {kit_name} cannot be found")
        root = Path(pdk_root) / kit_name
    lines = [f"* {crossing.name}", *MODELS[kit_name](Path(root), crossing),
             f".option seed={crossing.seed or 1}", f".temp {crossing.temp}", f".param vdd={crossing.supply:g}"]
    return "\n".join(lines) + "\n"
