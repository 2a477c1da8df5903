import pytest

from conftest import run_build
from frieze_tile import InputError
from frieze_tile.build import array_dimension
from frieze_tile.kits import KITS, load_kit
from frieze_tile.sizes import load_sizes

SIZES = """kit = "sky130A"
[pu]
w_um = 0.42
l_um = 0.30
[pd]
w_um = 0.84
l_um = 0.15
[ax]
w_um = {ax_w}
l_um = 0.15
[rdg]
w_um = 0.84
l_um = {rdg_l}
[rda]
w_um = 0.84
l_um = 0.15
"""


def sizes_file(tmp_path, ax_w="0.60", rdg_l="0.15", text=None):
    path = tmp_path / "sizes.toml"
    path.write_text(text if text is not None else SIZES.format(ax_w=ax_w, rdg_l=rdg_l))
    return path


def test_both_kits_load():
    assert KITS == ("sky130A", "ihp-sg13g2")
    for name in KITS:
        kit = load_kit(name)
        assert kit.vmin > 0 and kit.latchup_um > 0


def test_unknown_kit_names_both_kits():
    with pytest.raises(InputError) as err:
        load_kit("nokit")
    assert "sky130A" in str(err.value) and "ihp-sg13g2" in str(err.value)


def test_cli_unknown_kit_stops_with_one_line_and_writes_nothing(tmp_path):
    out = tmp_path / "out"
    result = run_build("--kit", "nokit", "--out", str(out))
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1
    assert "sky130A" in lines[0] and "ihp-sg13g2" in lines[0] and "nokit" in lines[0]
    assert not out.exists()


@pytest.mark.parametrize("value", [8, 16, "8", "16", " 12 "])
def test_dimension_inside_range(value):
    assert array_dimension("rows", value) == int(str(value))


@pytest.mark.parametrize("value", [7, 17, "7", "17", 0, -8])
def test_dimension_past_range(value):
    with pytest.raises(InputError, match="from 8 to 16"):
        array_dimension("cols", value)


@pytest.mark.parametrize("value", ["8.0", "12.5", "twelve", "", True, None, 8.0])
def test_dimension_not_integer(value):
    with pytest.raises(InputError, match="integer"):
        array_dimension("rows", value)


@pytest.mark.parametrize("args", [["--rows", "17"], ["--cols", "7"], ["--rows", "9.5"]])
def test_cli_bad_dimension_writes_nothing(tmp_path, args):
    out = tmp_path / "out"
    result = run_build("--kit", "sky130A", "--out", str(out), *args)
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1
    assert not out.exists()


def test_sizes_just_inside_minimum(tmp_path):
    sizes = load_sizes(sizes_file(tmp_path, ax_w="0.42", rdg_l="0.15"), load_kit("sky130A"))
    assert sizes["ax"].w == 420 and sizes["rdg"].l == 150


@pytest.mark.parametrize("ax_w, rdg_l, word", [("0.415", "0.15", "w_um"), ("0.60", "0.145", "l_um")])
def test_sizes_just_below_minimum(tmp_path, ax_w, rdg_l, word):
    with pytest.raises(InputError, match=f"{word}.*below the sky130A minimum"):
        load_sizes(sizes_file(tmp_path, ax_w=ax_w, rdg_l=rdg_l), load_kit("sky130A"))


def test_sizes_off_grid(tmp_path):
    with pytest.raises(InputError, match="off the 5 nm sizing grid"):
        load_sizes(sizes_file(tmp_path, ax_w="0.602"), load_kit("sky130A"))


def test_sizes_missing(tmp_path):
    with pytest.raises(InputError, match="is missing"):
        load_sizes(tmp_path / "none.toml", load_kit("sky130A"))


@pytest.mark.parametrize("text", ["kit = \"sky130A\"\n[pu\nw_um = 0.42", "\x00\x01garbage", ""])
def test_sizes_garbled(tmp_path, text):
    with pytest.raises(InputError):
        load_sizes(sizes_file(tmp_path, text=text), load_kit("sky130A"))


def test_sizes_wrong_kit(tmp_path):
    path = sizes_file(tmp_path)
    path.write_text(path.read_text().replace('kit = "sky130A"', 'kit = "ihp-sg13g2"'))
    with pytest.raises(InputError, match="must say kit = 'sky130A'"):
        load_sizes(path, load_kit("sky130A"))


def test_sizes_not_a_number(tmp_path):
    with pytest.raises(InputError, match="must be a number"):
        load_sizes(sizes_file(tmp_path, ax_w='"wide"'), load_kit("sky130A"))


def test_cli_bad_sizes_writes_nothing(tmp_path):
    out = tmp_path / "out"
    result = run_build("--kit", "sky130A", "--out", str(out), "--sizes", str(sizes_file(tmp_path, ax_w="0.3")))
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1
    assert not out.exists()


IHP_SIZES = """kit = "ihp-sg13g2"
[pu]
w_um = {pu_w}
l_um = 0.26
[pd]
w_um = 0.40
l_um = 0.13
[ax]
w_um = 0.40
l_um = {ax_l}
[rdg]
w_um = 0.40
l_um = 0.13
[rda]
w_um = 0.40
l_um = 0.13
"""


@pytest.mark.parametrize("pu_w, ax_l", [("0.15", "0.13"), ("0.16", "0.13")])
def test_ihp_sizes_just_inside(tmp_path, pu_w, ax_l):
    path = sizes_file(tmp_path, text=IHP_SIZES.format(pu_w=pu_w, ax_l=ax_l))
    sizes = load_sizes(path, load_kit("ihp-sg13g2"))
    assert sizes["pu"].w == round(float(pu_w) * 1000) and sizes["ax"].l == 130


@pytest.mark.parametrize("pu_w, ax_l, message", [
    ("0.14", "0.13", "pu.w_um = 0.14 um is below the ihp-sg13g2 minimum"),
    ("0.15", "0.12", "ax.l_um = 0.12 um is below the ihp-sg13g2 minimum"),
    ("0.155", "0.13", "off the 10 nm sizing grid"),
])
def test_ihp_sizes_just_past(tmp_path, pu_w, ax_l, message):
    path = sizes_file(tmp_path, text=IHP_SIZES.format(pu_w=pu_w, ax_l=ax_l))
    with pytest.raises(InputError, match=message):
        load_sizes(path, load_kit("ihp-sg13g2"))


def test_ihp_needs_the_kit_root(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    result = run_build("--kit", "ihp-sg13g2", "--out", str(tmp_path / "out"), "--cells", "sram8t_tap")
    assert result.returncode != 0
    assert result.stderr.strip().splitlines() == [result.stderr.strip()]
    assert "PDK_ROOT is not set" in result.stderr


def test_sizes_read_stack_widths_must_match(tmp_path):
    path = sizes_file(tmp_path)
    text = path.read_text().replace("[rda]\nw_um = 0.84", "[rda]\nw_um = 0.86")
    path.write_text(text)
    with pytest.raises(InputError, match="rdg.w_um and rda.w_um must be equal"):
        load_sizes(path, load_kit("sky130A"))
