from dataclasses import dataclass

from frieze_tile.devices import diff_height


@dataclass(frozen=True)
class Floorplan:
    """Heights shared by every cell of a row, in nm from the bottom edge.

    The VSS rail lies along the bottom edge and the VDD rail along the top edge, both
    inside the cell, so that rows mirrored in y share them. nfets stand on n_bottom, pfets
    on p_bottom, and the well starts at well_y, and well ties stand on well_tie_bottom. The horizontal tracks carry Q, QB, WWL and
    RWL across the cell; bitline pads sit in the nfet band at bitline_pad_y.

    rgnd is the bottom and top of the row's virtual ground RGND in the VCG family, or None. It
    lies in the track layer between the bitline pads and the Q track."""

    height: int
    rail: int
    rail_cut_y: int
    n_bottom: int
    n_top: int
    well_y: int
    well_tie_bottom: int
    p_bottom: int
    p_top: int
    implant_n_top: int
    implant_p_bottom: int
    track_width: int
    tracks: dict
    bitline_pad_y: int
    bitline_pad: tuple
    rgnd: tuple | None = None

    @property
    def placement_rows(self):
        """The heights on which device templates stand, ascending."""
        return sorted({0, self.n_bottom, self.p_bottom, self.well_tie_bottom})


def floorplan(kit, sizes, rgnd=False):
    r, snap = kit.rules, kit.snap
    half_local = r["local_space"] // 2
    # rows mirrored in y face their rail cuts across the shared rail
    rail_cut_y = snap(max(half_local + r["local_via_enclosure_end"], r["local_cut_space"] / 2))
    rail = snap(rail_cut_y + r["local_cut"] + r["h_local_cut_enclosure"])
    n_bottom = snap(max(r["gate_endcap"] + r["poly_space"] / 2, r["diff_space"] / 2))
    n_top = n_bottom + max(diff_height(r, sizes[role].w) for role in ("pd", "ax", "rdg", "rda"))

    # a track's via landing clears the device columns above and below it, and the poly
    # contact between the Q and QB tracks clears the diffusions by the contact rule
    column_overhang = r["local_cut_enclosure_end"] - r["cut_diff_enclosure"]
    landing = r["local_cut"] // 2 + r["local_via_enclosure_end"]
    half_cut = r["cut"] // 2
    gap_n = snap(max(r["local_space"] + column_overhang + landing, r["poly_cut_diff_space"] + half_cut))
    gap_p = snap(max(r["local_space"] + column_overhang + landing, r["poly_cut_pdiff_space"] + half_cut))
    track_width = snap(r["local_cut"] + 2 * r["h_local_cut_enclosure"])
    pitch = track_width + r["h_space"]

    # a bitline pad holds a local contact and an h_cut above it, and meets the h layer's area
    pad_w = snap(r["h_cut"] + 2 * r["h_cut_enclosure_end"])
    pad_h = snap(max(r["h_cut"] + r["h_cut_enclosure"] + r["h_cut_enclosure_end"], r["h_min_area"] / pad_w))
    pad_y = snap(rail + r["h_space"] + pad_h / 2)

    q = max(n_top + gap_n, snap(pad_y + pad_h / 2 + r["h_space"] + track_width / 2))
    rgnd_span = None
    if rgnd:
        # RGND carries the read current of a whole row, so it takes all the room that the
        # pads and the Q track leave, and at least a track's width
        low = snap(pad_y + pad_h / 2 + r["h_space"])
        q = max(q, low + track_width + r["h_space"] + track_width // 2)
        rgnd_span = (low, q - track_width // 2 - r["h_space"])
    qb = q + pitch
    # the p implant encloses the pfet gates as well as their diffusion, and keeps the
    # implant spacing plus the nfet's own enclosure clear of the nfet diffusion
    enc = r["implant_diff_enclosure"]
    pu_height = diff_height(r, sizes["pu"].w)
    p_extension = max(enc, r["implant_gate_enclosure"] - (pu_height - sizes["pu"].w) // 2)
    p_bottom = max(qb + gap_p, n_top + enc + r["implant_space"] + p_extension)
    # where a well tie brings a buried layer under the well, the nfets keep its spacing too
    well_y = max(n_top + r["well_ndiff_space"], n_top + r["buried_ndiff_space"], p_bottom - r["well_pdiff_enclosure"])
    p_top = p_bottom + pu_height
    wwl = qb + pitch
    rwl = wwl + pitch
    # two rows' rails merge into one wide line, which some kits space further from a track;
    # rows mirrored in y face their pfet gates across the VDD rail, so each keeps half the
    # poly spacing beyond its gate end
    height = snap(max(rwl + track_width / 2 + r["h_rail_space"] + rail,
                      p_top + r["well_pdiff_enclosure"],
                      p_top + r["gate_endcap"] + r["poly_space"] / 2,
                      well_y + r["well_width"]))

    implant_p_bottom = p_bottom - p_extension
    implant_n_top = implant_p_bottom - r["implant_space"]

    return Floorplan(height=height, rail=rail, rail_cut_y=rail_cut_y, n_bottom=n_bottom, n_top=n_top,
                     well_y=well_y, well_tie_bottom=well_y + r["well_tap_enclosure"], p_bottom=p_bottom, p_top=p_top, implant_n_top=implant_n_top,
                     implant_p_bottom=implant_p_bottom, track_width=track_width,
                     tracks={"Q": q, "QB": qb, "WWL": wwl, "RWL": rwl}, bitline_pad_y=pad_y,
                     bitline_pad=(pad_w, pad_h), rgnd=rgnd_span)
