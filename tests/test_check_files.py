import klayout.db as kdb
import pytest

from frieze_tile.checks.files import judge_files
from frieze_tile.checks.ties import read_layout

MARK = (1, 0)


def write_layout(path, marked):
    written = kdb.Layout()
    top = written.create_cell("top")
    if marked:
        top.shapes(written.layer(*MARK)).insert(kdb.Box(0, 0, 100, 100))
    written.write(str(path))
    return path


def marks(path):
    """A violation for every shape on the marked layer."""
    layout, top = read_layout(path)
    count = top.shapes(layout.layer(*MARK)).size()
    return [f"{path}: marked shape"] * count


@pytest.fixture
def files(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream file")
    return {"clean": write_layout(tmp_path / "clean.gds", False),
            "marked": write_layout(tmp_path / "marked.gds", True),
            "garbled": garbled, "missing": tmp_path / "missing.gds"}


@pytest.mark.parametrize("names, code", [(["clean"], 0), (["clean", "clean"], 0), (["clean", "marked"], 1),
                                         (["clean", "missing"], 2), (["garbled", "clean"], 2),
                                         (["marked", "missing"], 2), ([], 2)],
                         ids=["clean", "two clean", "violation", "missing", "garbled", "violation and missing",
                              "none"])
def test_exit_status(files, capsys, names, code):
    assert judge_files("marks", [files[name] for name in names], marks, "no mark") == code
    out = capsys.readouterr()
    assert ("marks: cannot check: " in out.err) == (code == 2)


def test_lines_of_a_violation_and_of_a_pass(files, capsys):
    assert judge_files("marks", [files["marked"]], marks, "no mark") == 1
    assert capsys.readouterr().out == f"marks: {files['marked']}: marked shape\n"
    assert judge_files("marks", [files["clean"]] * 2, marks, "no mark") == 0
    assert capsys.readouterr().out == "marks: 2 layouts keep no mark\n"


def test_a_crash_is_no_violation(files, capsys):
    def crash(path):
        raise ValueError("planted")

    assert judge_files("marks", [files["clean"]], crash, "no mark") == 2
    assert "ValueError: planted" in capsys.readouterr().err
