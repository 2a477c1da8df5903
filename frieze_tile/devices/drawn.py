from frieze_tile.devices import MosGeometry, TieGeometry, threshold_box
from frieze_tile.kits import MOS_KINDS


def region_widths(rules, gates, contacts):
    cut = rules["cut"]
    end = rules["cut_diff_enclosure"] + cut + rules["cut_gate_space"]
    end = max(end, rules["sd_extension"])
    inner = 2 * rules["cut_gate_space"] + cut
    widths = []
    for i, contacted in enumerate(contacts):
        if i in (0, len(contacts) - 1):
            widths.append(end if contacted else rules["sd_extension"])
        else:
            # an uncontacted region still carries the full overhang of both gates
            widths.append(inner if contacted else max(rules["poly_space"], rules["sd_extension"]))
    return widths


def cut_rows(rules, w, grid):
    """y positions of the contacts in a region of width w, centred."""
    cut, space, enc = rules["cut"], rules["cut_space"], rules["cut_diff_enclosure"]
    pitch = cut + space
    n = max(1, (w - 2 * enc - cut) // pitch + 1)
    span = (n - 1) * pitch + cut
    y0 = (w - span) // 2
    y0 -= y0 % grid
    return [y0 + i * pitch for i in range(n)]


def mos(lib, kind, w, gates, contacts):
    kit, rules = lib.kit, lib.kit.rules
    name = f"{kind}_w{w}_" + "_".join(f"l{l}" for l in gates) + "_c" + "".join("1" if c else "0" for c in contacts)
    widths = region_widths(rules, gates, contacts)
    edges, x = [], 0
    gate_boxes = []
    for i, rw in enumerate(widths):
        edges.append((x, x + rw))
        x += rw
        if i < len(gates):
            gate_boxes.append((x, x + gates[i]))
            x += gates[i]
    total = x
    cut, endcap = rules["cut"], rules["gate_endcap"]
    rows = cut_rows(rules, w, kit.grid_nm)
    ext = rules["local_cut_enclosure_end"]
    columns = []
    for i, (x0, x1) in enumerate(edges):
        if not contacts[i]:
            columns.append(None)
            continue
        if i == 0:
            cx0 = x1 - rules["cut_gate_space"] - cut
        else:
            cx0 = x0 + rules["cut_gate_space"]
        columns.append((cx0, rows[0] - ext, cx0 + cut, rows[-1] + cut + ext))

    threshold = threshold_box(kit, kind, total, w)
    geometry = MosGeometry(name=name, kind=kind, w=w, height=w, width=total, gates=tuple(gate_boxes),
                           columns=tuple(columns), poly_bottom=-endcap, poly_top=w + endcap, threshold=threshold)
    if lib.has(name):
        return geometry

    implant = "nimp" if MOS_KINDS[kind] == "nfet" else "pimp"

    def draw(cell):
        lib.box(cell, "diff", 0, 0, total, w)
        for gx0, gx1 in gate_boxes:
            lib.box(cell, "poly", gx0, -endcap, gx1, w + endcap)
        for column in columns:
            if column is None:
                continue
            cx0, _, cx1, _ = column
            for y in rows:
                lib.box(cell, "diff_cut", cx0, y, cx1, y + cut)
            lib.box(cell, "local", *column)
        enc = rules["implant_diff_enclosure"]
        lib.box(cell, implant, -enc, -enc, total + enc, w + enc)
        if threshold is not None:
            lib.box(cell, kit.mos[kind].threshold, *threshold)

    lib.add_cell(name, draw, bbox=[[0, -endcap], [total, w + endcap]])
    return geometry


def tie(lib, kind, w, l):
    """Tap diffusion with one centred column of cuts and its first routing layer.

    The implant comes from the row cell's bands, which the tap strip swaps."""
    rules = lib.kit.rules
    name = f"{kind}_w{w}_l{l}"
    cut, ext = rules["cut"], rules["local_cut_enclosure_end"]
    rows = cut_rows(rules, l, lib.kit.grid_nm)
    cx0 = (w - cut) // 2
    cx0 -= cx0 % lib.kit.grid_nm
    column = (cx0, rows[0] - ext, cx0 + cut, rows[-1] + cut + ext)
    geometry = TieGeometry(name=name, kind=kind, diffusion=(0, 0, w, l), column=column)
    if lib.has(name):
        return geometry

    def draw(cell):
        lib.box(cell, "tap", 0, 0, w, l)
        for y in rows:
            lib.box(cell, "diff_cut", cx0, y, cx0 + cut, y + cut)
        lib.box(cell, "local", *column)

    lib.add_cell(name, draw, bbox=[[0, 0], [w, l]])
    return geometry
