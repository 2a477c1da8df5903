import pytest

from conftest import run_build
from frieze_tile import InputError
from frieze_tile.build import array_dimension
from frieze_tile.kits import KITS, kit_file, load_kit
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
[pre]
{pre}
"""

PRE = "w_um = 0.42\nl_um = 0.35\nfingers = 4"


def sizes_file(tmp_path, ax_w="0.60", rdg_l="0.15", text=None, pre=PRE):
    path = tmp_path / "sizes.toml"
    path.write_text(text if text is not None else SIZES.format(ax_w=ax_w, rdg_l=rdg_l, pre=pre))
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
[pre]
w_um = {pre_w}
l_um = {pre_l}
fingers = 4
"""


@pytest.mark.parametrize("pu_w, ax_l", [("0.15", "0.13"), ("0.16", "0.13")])
def test_ihp_sizes_just_inside(tmp_path, pu_w, ax_l):
    path = sizes_file(tmp_path, text=IHP_SIZES.format(pu_w=pu_w, ax_l=ax_l, pre_w="0.15", pre_l="0.13"))
    sizes = load_sizes(path, load_kit("ihp-sg13g2"))
    assert sizes["pu"].w == round(float(pu_w) * 1000) and sizes["ax"].l == 130


@pytest.mark.parametrize("pu_w, ax_l, message", [
    ("0.14", "0.13", "pu.w_um = 0.14 um is below the ihp-sg13g2 minimum"),
    ("0.15", "0.12", "ax.l_um = 0.12 um is below the ihp-sg13g2 minimum"),
    ("0.155", "0.13", "off the 10 nm sizing grid"),
])
def test_ihp_sizes_just_past(tmp_path, pu_w, ax_l, message):
    path = sizes_file(tmp_path, text=IHP_SIZES.format(pu_w=pu_w, ax_l=ax_l, pre_w="0.15", pre_l="0.13"))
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


def pre_section(w="0.42", l="0.35", fingers="4"):
    return f"w_um = {w}\nl_um = {l}\nfingers = {fingers}"


def test_pre_sizes_just_inside_minimum(tmp_path):
    sizes = load_sizes(sizes_file(tmp_path, pre=pre_section(fingers="1")), load_kit("sky130A"))
    assert (sizes["pre"].w, sizes["pre"].l, sizes["pre"].fingers) == (420, 350, 1)


@pytest.mark.parametrize("w, l, message", [
    ("0.415", "0.35", "pre.w_um = 0.415 um is below the sky130A minimum of 0.42 um for sky130_fd_pr__pfet_01v8_lvt"),
    ("0.42", "0.345", "pre.l_um = 0.345 um is below the sky130A minimum of 0.35 um for sky130_fd_pr__pfet_01v8_lvt"),
    ("0.422", "0.35", "pre.w_um = 0.422 um is off the 5 nm sizing grid"),
])
def test_pre_sizes_just_past(tmp_path, w, l, message):
    with pytest.raises(InputError, match=message):
        load_sizes(sizes_file(tmp_path, pre=pre_section(w, l)), load_kit("sky130A"))


@pytest.mark.parametrize("w, l, message", [
    ("0.14", "0.13", "pre.w_um = 0.14 um is below the ihp-sg13g2 minimum of 0.15 um for sg13_lv_pmos"),
    ("0.15", "0.12", "pre.l_um = 0.12 um is below the ihp-sg13g2 minimum of 0.13 um for sg13_lv_pmos"),
    ("0.155", "0.13", "pre.w_um = 0.155 um is off the 10 nm sizing grid"),
])
def test_ihp_pre_sizes_just_past(tmp_path, w, l, message):
    path = sizes_file(tmp_path, text=IHP_SIZES.format(pu_w="0.15", ax_l="0.13", pre_w=w, pre_l=l))
    with pytest.raises(InputError, match=message):
        load_sizes(path, load_kit("ihp-sg13g2"))


@pytest.mark.parametrize("section", [
    "w_um = 0.42\nl_um = 0.35",
    "w_um = 0.42\nfingers = 4",
    "l_um = 0.35\nfingers = 4",
    pre_section() + "\nm = 2",
    "",
])
def test_pre_section_holds_exactly_its_keys(tmp_path, section):
    with pytest.raises(InputError, match=r"section \[pre\] must hold exactly w_um, l_um and fingers"):
        load_sizes(sizes_file(tmp_path, pre=section), load_kit("sky130A"))


def test_pre_section_missing(tmp_path):
    path = sizes_file(tmp_path)
    path.write_text(path.read_text().replace("[pre]\n" + PRE, ""))
    with pytest.raises(InputError, match=r"section \[pre\] must hold exactly"):
        load_sizes(path, load_kit("sky130A"))


@pytest.mark.parametrize("fingers", ["0", "-1", "true", "4.0", '"4"'])
def test_pre_fingers_must_be_a_positive_integer(tmp_path, fingers):
    with pytest.raises(InputError, match="pre.fingers must be an integer of 1 or more, got"):
        load_sizes(sizes_file(tmp_path, pre=pre_section(fingers=fingers)), load_kit("sky130A"))


@pytest.mark.parametrize("section, message", [
    (pre_section(w='"wide"'), "pre.w_um must be a number"),
    (pre_section(l="true"), "pre.l_um must be a number"),
    ("w_um = 0.42\nl_um = 0.35\nfingers = 4 4", "is not valid TOML"),
])
def test_pre_garbled(tmp_path, section, message):
    with pytest.raises(InputError, match=message):
        load_sizes(sizes_file(tmp_path, pre=section), load_kit("sky130A"))


@pytest.mark.parametrize("fingers", ["0", "true"])
def test_cli_bad_pre_writes_nothing(tmp_path, fingers):
    out = tmp_path / "out"
    sizes = sizes_file(tmp_path, pre=pre_section(fingers=fingers))
    result = run_build("--kit", "sky130A", "--out", str(out), "--sizes", str(sizes))
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and "pre.fingers" in lines[0]
    assert not out.exists()


def kit_text_without(name, start, end):
    """The technology file of kit name with the text from start up to end left out."""
    text = kit_file(name).read_text()
    first = text.index(start)
    return text[:first] + text[text.index(end, first):]


@pytest.mark.parametrize("name", KITS)
def test_kit_without_precharge_device(tmp_path, name):
    (tmp_path / f"{name}.toml").write_text(kit_text_without(name, "[mos.pre]", "[spice]"))
    with pytest.raises(InputError, match=r"has no section \[mos.pre\]"):
        load_kit(name, folder=tmp_path)


def test_kit_folder_reads_a_kit_file_there(tmp_path):
    (tmp_path / "sky130A.toml").write_text(kit_file("sky130A").read_text())
    assert load_kit("sky130A", folder=tmp_path) == load_kit("sky130A")


def test_kit_folder_keeps_the_kit_list(tmp_path):
    (tmp_path / "nokit.toml").write_text(kit_file("sky130A").read_text().replace('"sky130A"', '"nokit"'))
    with pytest.raises(InputError, match="'nokit' is not supported"):
        load_kit("nokit", folder=tmp_path)


def test_threshold_layer_must_be_a_layer_role(tmp_path):
    (tmp_path / "sky130A.toml").write_text(kit_text_without("sky130A", "lvt = [125, 44]", "\n\n[pins]"))
    with pytest.raises(InputError, match=r"threshold layer 'lvt', which \[layers\] does not hold"):
        load_kit("sky130A", folder=tmp_path)


def test_threshold_layer_needs_its_rules(tmp_path):
    (tmp_path / "sky130A.toml").write_text(kit_text_without("sky130A", "lvt_min_area", "lvt_fet_space"))
    with pytest.raises(InputError, match=r"\[rules\] lacks lvt_min_area"):
        load_kit("sky130A", folder=tmp_path)
