from dataclasses import dataclass


@dataclass(frozen=True)
class MosGeometry:
    """Where a device template's shapes lie, in its own coordinates (diffusion from x = 0, y = 0).

    columns holds one entry for each diffusion region, left to right: the box of the
    first routing layer over its contacts, or None where the region has no contact.
    height is the diffusion's extent in y, which exceeds w where the contacted ends are
    wider than the channel."""

    name: str
    kind: str
    w: int
    height: int
    width: int
    gates: tuple
    columns: tuple
    poly_bottom: int
    poly_top: int


@dataclass(frozen=True)
class TieGeometry:
    """A well or substrate tie of kind ntap or ptap: its diffusion box and its contact column."""

    name: str
    kind: str
    diffusion: tuple
    column: tuple


def diff_height(rules, w):
    """Diffusion extent in y of a device of width w: a contacted end holds one cut."""
    return max(w, rules["cut"] + 2 * rules["cut_diff_enclosure"])


def _source(lib):
    if lib.kit.devices == "drawn":
        from frieze_tile.devices import drawn
        return drawn
    if lib.kit.devices == "pcell":
        from frieze_tile.devices import pcell
        return pcell
    raise ValueError(f"{lib.kit.name}: unknown device source {lib.kit.devices!r}")


def mos(lib, kind, w, gates, contacts):
    """Device template of kind nfet or pfet with width w, gate lengths gates and contacted regions.

    A kit whose templates come from PCells contacts every region, so contacts lists the
    regions that the caller needs, not the only ones drawn."""
    if kind not in ("nfet", "pfet"):
        raise ValueError(f"no device kind {kind!r}: use nfet or pfet")
    if len(contacts) != len(gates) + 1:
        raise ValueError("a device needs one contact flag for each diffusion region")
    geometry = _source(lib).mos(lib, kind, w, tuple(gates), tuple(contacts))
    if geometry.height != diff_height(lib.kit.rules, w):
        raise ValueError(f"{geometry.name}: diffusion {geometry.height} nm high, the floorplan expects "
                         f"{diff_height(lib.kit.rules, w)} nm")
    return geometry


def tie(lib, kind, w, l):
    """Tie template of kind ntap (well to VDD) or ptap (substrate to VSS), w wide and l high."""
    if kind not in ("ntap", "ptap"):
        raise ValueError(f"no tie kind {kind!r}: use ntap or ptap")
    return _source(lib).tie(lib, kind, w, l)
