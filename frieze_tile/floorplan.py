from dataclasses import dataclass


@dataclass(frozen=True)
class Floorplan:
    """Heights shared by every cell of a row, in nm from the bottom edge.

    The VSS rail lies along the bottom edge and the VDD rail along the top edge, both
    inside the cell, so that rows mirrored in y share them. nfets stand on n_bottom, pfets
    on p_bottom, and the well starts at well_y. The horizontal tracks carry Q, QB, WWL and
    RWL across the cell; bitline pads sit in the nfet band at bitline_pad_y."""

    height: int
    rail: int
    rail_cut_y: int
    n_bottom: int
    n_top: int
    well_y: int
    p_bottom: int
    p_top: int
    implant_n_top: int
    implant_p_bottom: int
    track_width: int
    tracks: dict
    bitline_pad_y: int
    bitline_pad: tuple


def floorplan(kit, sizes):
    r, snap = kit.rules, kit.snap
    half_local = r["local_space"] // 2
    rail = snap(half_local + r["local_cut"] + r["h_local_cut_enclosure"])
    n_bottom = snap(max(r["gate_endcap"] + r["poly_space"] / 2, r["diff_space"] / 2))
    wn = max(sizes[role].w for role in ("pd", "ax", "rdg", "rda"))
    n_top = n_bottom + wn

    # a contact row clears the diffusion below by the poly contact rule and the source
    # column's first routing layer by its spacing
    column_overhang = r["local_cut_enclosure_end"] - r["cut_diff_enclosure"]
    half_cut = r["cut"] // 2
    gap_n = snap(max(r["local_space"] + column_overhang + half_cut, r["poly_cut_diff_space"] + half_cut))
    gap_p = snap(max(r["local_space"] + column_overhang + half_cut, r["poly_cut_pdiff_space"] + half_cut))
    track_width = snap(r["local_cut"] + 2 * r["h_local_cut_enclosure"])
    pitch = track_width + r["h_space"]

    q = n_top + gap_n
    qb = q + pitch
    p_bottom = qb + gap_p
    well_y = max(n_top + r["well_ndiff_space"], p_bottom - r["well_pdiff_enclosure"])
    p_top = p_bottom + sizes["pu"].w
    wwl = qb + pitch
    rwl = wwl + pitch
    height = snap(max(rwl + track_width / 2 + r["h_space"] + rail,
                      p_top + r["well_pdiff_enclosure"],
                      well_y + r["well_width"]))

    enc = r["implant_diff_enclosure"]
    implant_p_bottom = p_bottom - enc
    implant_n_top = implant_p_bottom - r["implant_space"]
    if implant_n_top < n_top + enc:
        raise ValueError("the implant bands do not fit between the nfet and pfet diffusions")

    # a bitline pad holds a local contact and an h_cut above it
    pad_h = snap(r["h_cut"] + r["h_cut_enclosure"] + r["h_cut_enclosure_end"])
    pad_w = snap(r["h_cut"] + 2 * r["h_cut_enclosure_end"])
    pad_y = snap(rail + r["h_space"] + pad_h / 2)
    if pad_y + pad_h / 2 + r["h_space"] > q - track_width / 2:
        raise ValueError("bitline pads do not fit below the Q track")
    return Floorplan(height=height, rail=rail, rail_cut_y=half_local, n_bottom=n_bottom, n_top=n_top,
                     well_y=well_y, p_bottom=p_bottom, p_top=p_top, implant_n_top=implant_n_top,
                     implant_p_bottom=implant_p_bottom, track_width=track_width,
                     tracks={"Q": q, "QB": qb, "WWL": wwl, "RWL": rwl}, bitline_pad_y=pad_y,
                     bitline_pad=(pad_w, pad_h))
