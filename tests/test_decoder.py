import itertools
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import ROOT, run_build
from frieze_tile import decoder
from frieze_tile.errors import InputError
from frieze_tile.floorplan import floorplan
from frieze_tile.kits import KITS, load_kit
from frieze_tile.sizes import default_sizes_file, load_sizes

PATCH = ROOT / "tests" / "faults" / "decoder_short.patch"
ROWDEC = re.compile(r"\n\[rowdec\]\n(?:[^\[].*\n|\n)*?(?=\n\[)")


# the schematic, read at switch level

def subckts(text):
    """{name: (ports, devices, instances)} of a SPICE text. A device is (kind, drain, gate, source) and
    an instance (cell, nets)."""
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = (words[1], words[2:], [], [])
        elif words[0].lower() == ".ends":
            found[current[0]] = current[1:]
            current = None
        elif any("=" in word for word in words):
            model = words[5]
            kind = "p" if "pfet" in model or "pmos" in model else "n"
            current[2].append((kind, words[1], words[2], words[3]))
        else:
            current[3].append((words[-1], words[1:-1]))
    return found


def conducts(devices, values):
    """Nets joined through the devices that are on, as a map from each net to its group's root."""
    root = {}

    def find(net):
        while root.get(net, net) != net:
            net = root[net]
        return net

    for kind, drain, gate, source in devices:
        if values[gate] == (kind == "n"):
            root[find(drain)] = find(source)
    return find


def truth_table(ports, devices):
    """Output Y of a static CMOS gate for every value of its inputs, which must pull Y to exactly one rail."""
    inputs = [p for p in ports if p not in ("Y", "VDD", "VSS")]
    table = {}
    for bits in itertools.product((False, True), repeat=len(inputs)):
        find = conducts(devices, dict(zip(inputs, bits)))
        up, down = find("Y") == find("VDD"), find("Y") == find("VSS")
        assert up != down, f"{ports}: Y is {'driven both ways' if up else 'floating'} at {bits}"
        table[bits] = up
    return inputs, table


def gates_of(cells, name, nets=None, prefix=""):
    """Every leaf gate of subckt name, flattened, as (inputs, output, table)."""
    ports, devices, instances = cells[name]
    nets = nets or {port: port for port in ports}
    if devices:
        inputs, table = truth_table(ports, devices)
        return [([nets[p] for p in inputs], nets["Y"], table)]
    found = []
    for cell, actual in instances:
        inner_ports = cells[cell][0]
        inner = {}
        for port, net in zip(inner_ports, actual):
            inner[port] = nets.get(net, f"{prefix}{net}")
        found += gates_of(cells, cell, inner, f"{prefix}{cell}.{len(found)}.")
    return found


def evaluate(gates, values):
    """Values of every net from the given inputs, each gate evaluated once its inputs are known."""
    values = dict(values)
    waiting = list(gates)
    while waiting:
        ready = [g for g in waiting if all(net in values for net in g[0])]
        assert ready, f"no gate can be evaluated, {len(waiting)} wait for inputs that nothing drives"
        for inputs, output, table in ready:
            values[output] = table[tuple(values[net] for net in inputs)]
        waiting = [g for g in waiting if g not in ready]
    return values


@pytest.fixture(scope="module", params=KITS)
def schematics(request):
    kit = load_kit(request.param)
    sizes = load_sizes(default_sizes_file(kit.name), kit)
    return {name: subckts(decoder.schematic_text(kit, sizes, name)) for name in decoder.DECODERS}


def inputs_of(d, side, address, enable):
    values = {f"{decoder.ADDRESSES[side]}[{b}]": bool((address >> b) & 1) for b in range(d.bits)}
    values[decoder.ENABLES[side]] = enable
    return values


@pytest.mark.parametrize("name", decoder.DECODERS)
def test_every_enable_gates_every_wordline(schematics, name):
    d = decoder.DECODERS[name]
    cells = schematics[name]
    gates = gates_of(cells, name)
    rails = {"VDD": True, "VSS": False}
    for side, other in ((decoder.WRITE, decoder.READ), (decoder.READ, decoder.WRITE)):
        for address, enable in itertools.product(range(d.rows), (False, True)):
            # the other side is addressed elsewhere, enabled when this one is not
            other_address = (5 * address + 3) % d.rows
            values = {**rails, **inputs_of(d, side, address, enable), **inputs_of(d, other, other_address, not enable)}
            found = evaluate(gates, values)
            lines = [found[f"{decoder.WORDLINES[side]}[{row}]"] for row in range(d.rows)]
            others = [found[f"{decoder.WORDLINES[other]}[{row}]"] for row in range(d.rows)]
            assert lines == [enable and row == address for row in range(d.rows)], (side, address, enable)
            assert others == [(not enable) and row == other_address for row in range(d.rows)], (side, address)


def test_the_evaluator_refuses_a_floating_or_fighting_output():
    floating = [("n", "Y", "A", "X1"), ("p", "Y", "A", "VDD")]
    with pytest.raises(AssertionError, match="floating"):
        truth_table(["A", "Y", "VDD", "VSS"], floating)
    # Y reaches VDD at every B, and VSS as well once A is high
    fighting = [("n", "Y", "A", "VSS"), ("p", "Y", "B", "VDD"), ("n", "Y", "B", "VDD")]
    with pytest.raises(AssertionError, match="both ways"):
        truth_table(["A", "B", "Y", "VDD", "VSS"], fighting)


def test_the_evaluator_finds_an_undriven_input():
    inverter = (["A"], "Y", {(False,): True, (True,): False})
    with pytest.raises(AssertionError, match="nothing drives"):
        evaluate([inverter], {"B": True})


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("name", decoder.PREDECODERS)
def test_predecoders_are_one_hot(kit_name, name):
    p = decoder.PREDECODERS[name]
    kit = load_kit(kit_name)
    text = decoder.schematic_text(kit, load_sizes(default_sizes_file(kit.name), kit), name)
    gates = gates_of(subckts(text), name)
    for address in range(p.lines):
        for enable in ((False, True) if p.enable else (True,)):
            values = {"VDD": True, "VSS": False, **{f"A[{b}]": bool((address >> b) & 1) for b in range(p.bits)}}
            if p.enable:
                values["EN"] = enable
            found = evaluate(gates, values)
            assert [found[f"P[{k}]"] for k in range(p.lines)] == [enable and k == address for k in range(p.lines)]


# the layout

def labels(path):
    """{text: (x, y)} of every label of a GDS, in um."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    found = {}
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(kdb.Shapes.STexts):
            found[shape.text.string] = (shape.text.x * layout.dbu, shape.text.y * layout.dbu)
    return found, top.dbbox()


@pytest.mark.parametrize("name", decoder.DECODERS)
def test_each_wordline_pin_lies_on_its_rows_track_at_the_right_side(built, name):
    kit = load_kit(built.name)
    fp = floorplan(kit, load_sizes(default_sizes_file(kit.name), kit), rgnd=True)
    found, box = labels(built / "gds" / f"{name}.gds")
    d = decoder.DECODERS[name]
    height = fp.height * kit.dbu_um
    for row in range(d.rows):
        for line in ("WWL", "RWL"):
            track = fp.tracks[line] * kit.dbu_um
            # rows are mirrored in y where the row is even, as the live rows of the VCG array are
            y = row * height + (height - track if row % 2 == 0 else track)
            x, found_y = found[f"{line}[{row}]"]
            assert found_y == pytest.approx(y, abs=1e-6), (line, row)
            assert x > box.right - fp.height * kit.dbu_um, (line, row)


def test_wordlines_match_the_rows_of_the_vcg_array(built):
    # One offset for every row and both wordlines means that the rows meet at the array's pitch, and
    # in its mirroring too, because WWL and RWL do not lie symmetrically in a row.
    kit = load_kit(built.name)
    fp = floorplan(kit, load_sizes(default_sizes_file(kit.name), kit), rgnd=True)
    assert fp.tracks["WWL"] + fp.tracks["RWL"] != fp.height
    array, _ = labels(built / "gds" / "sram8t_vcg_array_16x16.gds")
    rows, _ = labels(built / "gds" / "sram8t_rowdec_16.gds")
    offsets = {round(rows[f"{line}[{row}]"][1] - array[f"{line}[{row}]"][1], 6)
               for line in ("WWL", "RWL") for row in range(16)}
    assert len(offsets) == 1
    steps = offsets.pop() / (fp.height * kit.dbu_um)
    assert steps == pytest.approx(round(steps), abs=1e-6)


# the fault decoder_short

def test_decoder_short_says_that_it_is_a_test_bug():
    first = PATCH.read_text().splitlines()[0]
    assert first.startswith("Deliberate test bug:")


@pytest.fixture(scope="module")
def patched(tmp_path_factory):
    """A fresh copy of the sources with decoder_short applied, and the clean sources' copy."""
    folder = tmp_path_factory.mktemp("decoder_short")
    copies = {}
    for tag in ("clean", "patched"):
        copy = folder / tag
        shutil.copytree(ROOT / "frieze_tile", copy / "frieze_tile", ignore=shutil.ignore_patterns("__pycache__"))
        shutil.copytree(ROOT / "designs", copy / "designs")
        copies[tag] = copy
    applied = subprocess.run(["git", "apply", str(PATCH)], cwd=copies["patched"], capture_output=True, text=True)
    assert applied.returncode == 0, applied.stderr
    return copies


def v_pieces(copy, kit_name):
    out = copy / "build"
    done = subprocess.run([sys.executable, "-m", "frieze_tile", "build", "--kit", kit_name, "--cells",
                           "sram8t_rowdec_32", "--out", str(out)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    kit = load_kit(kit_name)
    layout = kdb.Layout()
    layout.read(str(out / kit_name / "gds" / "sram8t_rowdec_32.gds"))
    region = kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(*kit.layers["v"]))).merged()
    return [polygon.bbox() for polygon in region.each()]


@pytest.mark.parametrize("kit_name", KITS)
def test_decoder_short_joins_two_predecoded_lines(patched, kit_name):
    clean, faulty = v_pieces(patched["clean"], kit_name), v_pieces(patched["patched"], kit_name)
    assert len(faulty) == len(clean) - 1
    joined = [box for box in faulty if box not in clean]
    assert len(joined) == 1
    lines = [box for box in clean if joined[0].contains(box.center())]
    assert len(lines) == 2 and all(box.height() == joined[0].height() for box in lines)


# the [rowdec] table

@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("pattern,new,message", [
    (r"(driver = \{ fingers = )\[(\d+), (\d+), (\d+)\]", r"\1[\2, \3]", "rowdec.driver.fingers must be a list of 3"),
    (r"(select = \{ fingers = )1", r"\g<1>2", "rowdec.select.fingers must be 1"),
    (r"(line = \{ fingers = )\d+", r"\g<1>0", "rowdec.line.fingers must be"),
    (r"\naddress = .*\n", "\n", "section [rowdec] must hold exactly"),
], ids=["driver stages", "nand fingers", "no fingers", "missing gate"])
def test_garbled_rowdec_sizes_fail_naming_the_key(kit_name, pattern, new, message, tmp_path):
    text = default_sizes_file(kit_name).read_text()
    table = ROWDEC.search(text)
    assert table
    body, count = re.subn(pattern, new, table.group(0))
    assert count == 1
    path = tmp_path / "sizes.toml"
    path.write_text(text[:table.start()] + body + text[table.end():])
    with pytest.raises(InputError) as err:
        load_sizes(path, load_kit(kit_name))
    assert message in str(err.value)


@pytest.mark.parametrize("kit_name,width", [("sky130A", "1.80"), ("ihp-sg13g2", "0.90")])
def test_a_select_gate_too_wide_to_route_stops_the_build_with_one_line(kit_name, width, tmp_path):
    text = default_sizes_file(kit_name).read_text()
    text, count = re.subn(r"(select = \{ fingers = 1, nfet = \{ w_um = )[0-9.]+", rf"\g<1>{width}", text)
    assert count == 1
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    out = tmp_path / "out"
    result = run_build("--kit", kit_name, "--out", str(out), "--sizes", str(path), "--cells", "sram8t_rowdec_32")
    assert result.returncode == 2
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and "[rowdec] sizes leave a decoder unroutable" in lines[0]
    assert not (out / kit_name / "gds" / "sram8t_rowdec_32.gds").exists()
