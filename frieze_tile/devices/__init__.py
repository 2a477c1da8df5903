from dataclasses import dataclass

from frieze_tile.kits import MOS_KINDS


@dataclass(frozen=True)
class MosGeometry:
    """Where a device template's shapes lie, in its own coordinates (diffusion from x = 0, y = 0).

    columns holds one entry for each diffusion region, left to right: the box of the
    first routing layer over its contacts, or None where the region has no contact.
    height is the diffusion's extent in y, which exceeds w where the contacted ends are
    wider than the channel. threshold is the box of the threshold implant, or None where
    the kind's model needs none."""

    name: str
    kind: str
    w: int
    height: int
    width: int
    gates: tuple
    columns: tuple
    poly_bottom: int
    poly_top: int
    threshold: tuple | None = None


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


def threshold_box(kit, kind, width, height):
    """The threshold implant of a device of kind, width by height in diffusion, or None.

    It covers the whole diffusion grown by the gate enclosure, so that no source or drain of
    the device lies partly outside it, and it grows about its centre to the layer's width and
    area."""
    role = kit.mos[kind].threshold
    if role is None:
        return None
    r = kit.rules
    enc = r[f"{role}_gate_enclosure"]
    x0, y0, x1, y1 = -enc, -enc, width + enc, height + enc
    least = r[f"{role}_width"]
    grow_x = kit.snap(max(0, least - (x1 - x0)) / 2)
    x0, x1 = x0 - grow_x, x1 + grow_x
    need = max(least, -(-r[f"{role}_min_area"] // (x1 - x0)))
    grow_y = kit.snap(max(0, need - (y1 - y0)) / 2)
    return (x0, y0 - grow_y, x1, y1 + grow_y)


def _source(lib):
    if lib.kit.devices == "drawn":
        from frieze_tile.devices import drawn
        return drawn
    if lib.kit.devices == "pcell":
        from frieze_tile.devices import pcell
        return pcell
    raise ValueError(f"{lib.kit.name}: unknown device source {lib.kit.devices!r}")


def mos(lib, kind, w, gates, contacts):
    """Device template of kind nfet, pfet or pre with width w, gate lengths gates and contacted regions.

    pre is the precharge pfet, drawn as a pfet with the model and threshold implant that the
    kit's [mos.pre] names. A kit whose templates come from PCells contacts every region, so
    contacts lists the regions that the caller needs, not the only ones drawn."""
    if kind not in MOS_KINDS:
        raise ValueError(f"no device kind {kind!r}: use one of {', '.join(MOS_KINDS)}")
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
