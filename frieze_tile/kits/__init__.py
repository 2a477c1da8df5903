import os
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from frieze_tile.errors import InputError

KITS = ("sky130A", "ihp-sg13g2")
ROLES = ("well", "diff", "tap", "poly", "local", "local_cut", "h", "h_cut", "v", "boundary")
# device kinds of [mos] and the polarity each is drawn with; pre is the precharge pfet, and
# foot_n and foot_p are FN and FP of the foot driver
MOS_KINDS = {"nfet": "nfet", "pfet": "pfet", "pre": "pfet", "foot_n": "nfet", "foot_p": "pfet"}
# rules that a threshold layer named in [mos] needs, after its role name
THRESHOLD_RULES = ("width", "space", "gate_enclosure", "gate_space", "pdiff_space", "min_area", "fet_space",
                   "fet_sd_space")


@dataclass(frozen=True)
class Mos:
    model: str
    min_w_nm: int
    min_l_nm: int
    # layer role of a threshold implant drawn over the gates, where the model needs one
    threshold: str | None = None


@dataclass(frozen=True)
class Kit:
    name: str
    signoff_kit: str
    vmin: float
    latchup_um: float
    dbu_um: float
    grid_nm: int
    size_grid_nm: int
    devices: str
    mos: dict
    spice: dict
    layers: dict
    pins: dict
    labels: dict
    lef_layers: dict
    rules: dict
    site: dict
    extra: dict = field(default_factory=dict)

    def root(self, wanted):
        """The kit's folder under PDK_ROOT; wanted names what is looked for there, for the error."""
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise InputError(f"kit {self.name}: PDK_ROOT is not set, so its {wanted} cannot be found")
        path = Path(root) / self.name
        if not path.is_dir():
            raise InputError(f"kit {self.name}: {path} is missing")
        return path

    def snap(self, value_nm):
        """Round a length up to the manufacturing grid."""
        g = self.grid_nm
        return -(-int(round(value_nm)) // g) * g


def kit_file(name, folder=None):
    """The technology file of kit name, in folder or else beside this module."""
    return (Path(folder) if folder is not None else Path(__file__).parent) / f"{name}.toml"


def load_mos(path, data):
    """The devices of [mos], once every kind of MOS_KINDS is found there and every threshold
    layer has its layer role and its rules."""
    layers, rules = data["layers"], data["rules"]
    mos = {}
    for kind in MOS_KINDS:
        entry = data.get("mos", {}).get(kind)
        if not isinstance(entry, dict):
            raise InputError(f"technology file {path} has no section [mos.{kind}]")
        try:
            mos[kind] = Mos(**entry)
        except TypeError:
            raise InputError(f"technology file {path}: [mos.{kind}] must hold model, min_w_nm, min_l_nm "
                             f"and optionally threshold, got {', '.join(sorted(entry))}") from None
        threshold = mos[kind].threshold
        if threshold is None:
            continue
        if threshold not in layers:
            raise InputError(f"technology file {path}: [mos.{kind}] names threshold layer {threshold!r}, "
                             f"which [layers] does not hold")
        missing = [f"{threshold}_{rule}" for rule in THRESHOLD_RULES if f"{threshold}_{rule}" not in rules]
        if missing:
            raise InputError(f"technology file {path}: [rules] lacks {', '.join(missing)} for the threshold "
                             f"layer of [mos.{kind}]")
    return mos


def load_kit(name, folder=None):
    if name not in KITS:
        raise InputError(f"kit {name!r} is not supported: use one of {', '.join(KITS)}")
    path = kit_file(name, folder)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise InputError(f"technology file {path} cannot be read: {err}") from None
    for role in ROLES:
        if role not in data["layers"]:
            raise InputError(f"technology file {path} has no layer for role {role!r}")
    mos = load_mos(path, data)
    known = {"name", "signoff_kit", "vmin", "latchup_um", "dbu_um", "grid_nm", "size_grid_nm", "devices",
             "mos", "spice", "layers", "pins", "labels", "lef_layers", "rules", "site"}
    extra = {k: v for k, v in data.items() if k not in known}
    return Kit(
        name=data["name"], signoff_kit=data["signoff_kit"], vmin=data["vmin"],
        latchup_um=data["latchup_um"], dbu_um=data["dbu_um"], grid_nm=data["grid_nm"], size_grid_nm=data["size_grid_nm"],
        devices=data["devices"], mos=mos, spice=data["spice"],
        layers={k: tuple(v) for k, v in data["layers"].items()},
        pins={k: tuple(v) for k, v in data["pins"].items()},
        labels={k: tuple(v) for k, v in data["labels"].items()},
        lef_layers=data["lef_layers"], rules=data["rules"], site=data["site"], extra=extra,
    )
