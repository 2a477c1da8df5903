import klayout.db as kdb

from frieze_tile.cell import DUMMY_PORTS, bitcell, primitives
from frieze_tile.floorplan import floorplan
from frieze_tile.grids import technology
from frieze_tile.kits import load_kit
from frieze_tile.layout import Library
from frieze_tile.sizes import default_sizes_file, load_sizes

WIRES = (("local", "local_cut"), ("local_cut", "h"), ("h", "h_cut"), ("h_cut", "v"))


def read_top(path):
    layout = kdb.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    assert len(tops) == 1, path
    return layout, tops[0]


def shapes(path):
    """Every shape and label of a flat layout, sorted per GDS layer and datatype."""
    layout, top = read_top(path)
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        items = []
        for it in top.begin_shapes_rec(index).each():
            shape = it.shape()
            item = shape.text if shape.is_text() else shape.polygon
            items.append(str(item.transformed(it.trans())))
        if items:
            found[(info.layer, info.datatype)] = sorted(items)
    return found


def label_points(path, kit):
    layout, top = read_top(path)
    return {s.text.string: (s.text.x, s.text.y) for s in top.shapes(layout.layer(*kit.labels["h"])).each()
            if s.is_text()}


def wiring_nets(path, kit):
    """A probe that names the net of the h layer at a point, traced through the wiring layers only."""
    layout, top = read_top(path)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layers = {role: l2n.make_layer(layout.layer(*kit.layers[role]), role)
              for role in ("local", "local_cut", "h", "h_cut", "v")}
    for role in ("local", "h", "v"):
        l2n.connect(layers[role])
    for a, b in WIRES:
        l2n.connect(layers[a], layers[b])
    l2n.extract_netlist()

    def probe(point):
        x, y = point
        net = l2n.probe_net(layers["h"], kdb.DPoint(x * layout.dbu, y * layout.dbu))
        assert net is not None, f"{path}: no h shape at {point}"
        return net.cluster_id

    return probe


def test_dummy_schematic_ties_qb_and_the_read_gate_to_vss(built):
    lines = (built / "spice" / "sram8t_dummy.spice").read_text().splitlines()
    header = next(line for line in lines if line.startswith(".subckt"))
    assert header.split()[1:] == ["sram8t_dummy", *DUMMY_PORTS]
    devices = {line.split()[0]: line.split()[1:4] for line in lines if line.startswith("X")}
    assert len(devices) == 8
    nets = {net for terminals in devices.values() for net in terminals}
    assert not nets & {"QB", "WWL", "RWL"}
    # drain, gate, source
    assert devices["XRDG"][1] == "VSS"
    assert devices["XRDA"][1] == "VSS"
    assert devices["XPUL"] == ["Q", "VSS", "VDD"]
    assert devices["XPDL"] == ["Q", "VSS", "VSS"]


def test_dummy_qb_track_is_the_vss_rail(built):
    kit = load_kit(built.name)
    points = label_points(built / "gds" / "sram8t_cell.gds", kit)
    live = wiring_nets(built / "gds" / "sram8t_cell.gds", kit)
    dummy = wiring_nets(built / "gds" / "sram8t_dummy.gds", kit)

    # the probe tells the nets apart in the live cell
    assert len({live(points[net]) for net in ("Q", "QB", "WWL", "RWL", "VDD", "VSS")}) == 6

    vss = dummy(points["VSS"])
    assert dummy(points["QB"]) == vss
    assert dummy(points["WWL"]) == dummy(points["RWL"]) == vss
    assert dummy(points["Q"]) not in (vss, dummy(points["VDD"]))


def test_dummy_h_layer_keeps_its_width_and_spacing(built):
    kit = load_kit(built.name)
    r = kit.rules
    layout, top = read_top(built / "gds" / "sram8t_dummy.gds")
    h = kdb.Region(top.begin_shapes_rec(layout.layer(*kit.layers["h"]))).merged()
    assert h.space_check(r["h_space"]).is_empty()
    assert h.width_check(r["h_width"]).is_empty()


def test_live_cell_is_drawn_alike_without_the_dummy(built, tmp_path):
    kit = load_kit(built.name)
    sizes = load_sizes(default_sizes_file(kit.name), kit)
    fp = floorplan(kit, sizes)
    lib = Library(kit)
    grids = technology(lib, fp)
    cell = bitcell(lib, fp, grids, primitives(lib, fp, grids, sizes))
    alone = tmp_path / "sram8t_cell.gds"
    lib.write(cell.name, alone, cell.pins)

    assert "sram8t_dummy" not in {c.name for c in lib.layout.each_cell()}
    assert shapes(alone) == shapes(built / "gds" / "sram8t_cell.gds")
