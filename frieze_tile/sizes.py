import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from frieze_tile.errors import InputError
from frieze_tile.timing import timing_from

# device roles of the bitcell and the precharge, and the kind of each
ROLES = {"pu": "pfet", "pd": "nfet", "ax": "nfet", "rdg": "nfet", "rda": "nfet", "pre": "pre"}
# keys of each section beyond the width and length
EXTRA_KEYS = {"pre": ("fingers",)}
# the foot driver's devices in [foot], by their key there: (role, kind)
FOOT = {"nfet": ("fn", "foot_n"), "pfet": ("fp", "foot_p")}
FOOT_KEYS = ("w_um", "l_um", "fingers")
# the logic cells of the periphery in [logic], by their key there; a pfet may be the kit's
# standard pfet or its [mos.pre] device
LOGIC = ("inv", "nand2", "nand3", "dff")
LOGIC_KEYS = ("fingers", "nfet", "pfet")
LOGIC_PFETS = ("pfet", "pre")
# the gates of the predecoders and row decoders in [rowdec], by their key there, with the logic
# cell that each is drawn as; the wordline driver is three inverters, each with its own fingers
ROWDEC = {"address": "inv", "predecode": "nand3", "line": "inv", "select": "nand2", "driver": "inv"}
DRIVER_STAGES = 3


@dataclass(frozen=True)
class Size:
    w: int
    l: int
    fingers: int = 1


@dataclass(frozen=True)
class Logic:
    """One logic cell's devices: every nfet and every pfet of it has the same finger, and fingers
    counts the fingers of each device of the cell's driving stage."""

    nfet: Size
    pfet: Size
    pfet_kind: str
    fingers: int


@dataclass(frozen=True)
class Sizes:
    path: str
    devices: dict
    logic: dict = field(default_factory=dict)
    rowdec: dict = field(default_factory=dict)

    def __getitem__(self, role):
        return self.devices[role]


def default_sizes_file(kit_name):
    return Path(__file__).resolve().parent.parent / "designs" / f"{kit_name}.toml"


def _length_nm(path, role, key, value, kit):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise InputError(f"sizes file {path}: {role}.{key} must be a number in um, got {value!r}")
    nm = value * 1000.0
    grid = kit.size_grid_nm
    if abs(nm / grid - round(nm / grid)) > 1e-6:
        raise InputError(f"sizes file {path}: {role}.{key} = {value} um is off the {grid} nm sizing grid of {kit.name}")
    return int(round(nm))


def _fingers(path, role, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise InputError(f"sizes file {path}: {role}.fingers must be an integer of 1 or more, got {value!r}")
    return value


def _size(path, role, kind, entry, kit):
    """One device's size from its table, checked against the grid and the kit's least size."""
    w = _length_nm(path, role, "w_um", entry["w_um"], kit)
    l = _length_nm(path, role, "l_um", entry["l_um"], kit)
    mos = kit.mos[kind]
    if w < mos.min_w_nm:
        raise InputError(f"sizes file {path}: {role}.w_um = {w / 1000:g} um is below the {kit.name} "
                         f"minimum of {mos.min_w_nm / 1000:g} um for {mos.model}")
    if l < mos.min_l_nm:
        raise InputError(f"sizes file {path}: {role}.l_um = {l / 1000:g} um is below the {kit.name} "
                         f"minimum of {mos.min_l_nm / 1000:g} um for {mos.model}")
    fingers = _fingers(path, role, entry["fingers"]) if "fingers" in entry else 1
    return Size(w, l, fingers)


def _foot(path, entry, kit):
    """FN and FP of the foot driver from the [foot] table, each of the kit's foot device."""
    if not isinstance(entry, dict) or set(entry) != set(FOOT):
        raise InputError(f"sizes file {path}: section [foot] must hold exactly the tables nfet and pfet")
    found = {}
    for key, (role, kind) in FOOT.items():
        table = entry[key]
        if not isinstance(table, dict) or set(table) != set(FOOT_KEYS):
            raise InputError(f"sizes file {path}: foot.{key} must hold exactly w_um, l_um and fingers")
        found[role] = _size(path, f"foot.{key}", kind, table, kit)
    return found


def _gate(path, where, table, kit, stages=None):
    """One gate's devices from its table: fingers, nfet and pfet. Every gate of a cell runs
    straight across both bands, so its nfet and pfet have one length. With stages, fingers is a
    list of that many counts, one for each inverter of a chain."""
    if not isinstance(table, dict) or set(table) != set(LOGIC_KEYS):
        raise InputError(f"sizes file {path}: {where} must hold exactly fingers, nfet and pfet")
    if stages is None:
        fingers = _fingers(path, where, table["fingers"])
    else:
        counts = table["fingers"]
        if not isinstance(counts, list) or len(counts) != stages:
            raise InputError(f"sizes file {path}: {where}.fingers must be a list of {stages} counts, got {counts!r}")
        fingers = tuple(_fingers(path, where, count) for count in counts)
    nfet, pfet = table["nfet"], table["pfet"]
    if not isinstance(nfet, dict) or set(nfet) != {"w_um", "l_um"}:
        raise InputError(f"sizes file {path}: {where}.nfet must hold exactly w_um and l_um")
    if not isinstance(pfet, dict) or set(pfet) != {"kind", "w_um", "l_um"}:
        raise InputError(f"sizes file {path}: {where}.pfet must hold exactly kind, w_um and l_um")
    if pfet["kind"] not in LOGIC_PFETS:
        raise InputError(f"sizes file {path}: {where}.pfet.kind must be one of {', '.join(LOGIC_PFETS)}, "
                         f"got {pfet['kind']!r}")
    n = _size(path, f"{where}.nfet", "nfet", nfet, kit)
    p = _size(path, f"{where}.pfet", pfet["kind"], pfet, kit)
    if n.l != p.l:
        raise InputError(f"sizes file {path}: {where}.nfet.l_um and {where}.pfet.l_um must be equal, because "
                         f"every gate of the cell runs straight across both bands")
    return Logic(n, p, pfet["kind"], fingers)


def _logic(path, entry, kit):
    """The logic cells of the [logic] table."""
    if not isinstance(entry, dict) or set(entry) != set(LOGIC):
        raise InputError(f"sizes file {path}: section [logic] must hold exactly the tables {', '.join(LOGIC)}")
    return {cell: _gate(path, f"logic.{cell}", entry[cell], kit) for cell in LOGIC}


def _rowdec(path, entry, kit):
    """The gates of the [rowdec] table. A NAND is one stage, so its fingers must be 1."""
    if not isinstance(entry, dict) or set(entry) != set(ROWDEC):
        raise InputError(f"sizes file {path}: section [rowdec] must hold exactly the tables {', '.join(ROWDEC)}")
    found = {}
    for role, cell in ROWDEC.items():
        where = f"rowdec.{role}"
        found[role] = _gate(path, where, entry[role], kit, DRIVER_STAGES if role == "driver" else None)
        if cell != "inv" and found[role].fingers != 1:
            raise InputError(f"sizes file {path}: {where}.fingers must be 1, because the decoder's NAND gates "
                             f"are drawn as one stage")
    return found


def load_sizes(path, kit):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"sizes file {path} is missing: give a TOML file with sections {', '.join(ROLES)}")
    try:
        data = tomllib.loads(path.read_text())
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as err:
        raise InputError(f"sizes file {path} is not valid TOML: {err}") from None
    if data.get("kit") != kit.name:
        raise InputError(f"sizes file {path} is for kit {data.get('kit')!r}: it must say kit = {kit.name!r}")
    devices = {}
    for role, kind in ROLES.items():
        entry = data.get(role)
        keys = ("w_um", "l_um") + EXTRA_KEYS.get(role, ())
        if not isinstance(entry, dict) or set(entry) != set(keys):
            raise InputError(f"sizes file {path}: section [{role}] must hold exactly "
                             f"{', '.join(keys[:-1])} and {keys[-1]}")
        devices[role] = _size(path, role, kind, entry, kit)
    if devices["rdg"].w != devices["rda"].w:
        raise InputError(f"sizes file {path}: rdg.w_um and rda.w_um must be equal, because the read "
                         f"stack is one diffusion")
    if "foot" in data:
        devices.update(_foot(path, data["foot"], kit))
    logic = _logic(path, data["logic"], kit) if "logic" in data else {}
    rowdec = _rowdec(path, data["rowdec"], kit) if "rowdec" in data else {}
    for cell, entry in logic.items():
        devices[f"{cell}_n"], devices[f"{cell}_p"] = entry.nfet, entry.pfet
    if "timing" in data:
        timing_from(data["timing"], f"sizes file {path}")
    unknown = set(data) - set(ROLES) - {"kit", "foot", "logic", "rowdec", "timing"}
    if unknown:
        raise InputError(f"sizes file {path} has unknown sections {', '.join(sorted(unknown))}")
    return Sizes(str(path), devices, logic, rowdec)
