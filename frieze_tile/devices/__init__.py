from dataclasses import dataclass


@dataclass(frozen=True)
class MosGeometry:
    """Where a device template's shapes lie, in its own coordinates (diffusion from x = 0, y = 0).

    columns holds one entry for each diffusion region, left to right: the box of the
    first routing layer over its contacts, or None where the region has no contact."""

    name: str
    kind: str
    w: int
    width: int
    gates: tuple
    columns: tuple
    poly_bottom: int
    poly_top: int


def mos(lib, kind, w, gates, contacts):
    """Device template of kind nfet or pfet with width w, gate lengths gates and contacted regions."""
    if len(contacts) != len(gates) + 1:
        raise ValueError("a device needs one contact flag for each diffusion region")
    if lib.kit.devices != "drawn":
        raise ValueError(f"{lib.kit.name}: no {lib.kit.devices} device templates in this release")
    from frieze_tile.devices import drawn
    return drawn.mos(lib, kind, w, tuple(gates), tuple(contacts))
