import os
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from frieze_tile.errors import InputError

KITS = ("sky130A", "ihp-sg13g2")
ROLES = ("well", "diff", "tap", "poly", "local", "local_cut", "h", "h_cut", "v", "boundary")


@dataclass(frozen=True)
class Mos:
    model: str
    min_w_nm: int
    min_l_nm: int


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


def kit_file(name):
    return Path(__file__).with_name(f"{name}.toml")


def load_kit(name):
    if name not in KITS:
        raise InputError(f"kit {name!r} is not supported: use one of {', '.join(KITS)}")
    path = kit_file(name)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise InputError(f"technology file {path} cannot be read: {err}") from None
    mos = {kind: Mos(**data["mos"][kind]) for kind in ("nfet", "pfet")}
    for role in ROLES:
        if role not in data["layers"]:
            raise InputError(f"technology file {path} has no layer for role {role!r}")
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
