import subprocess
import sys

from conftest import ROOT
from frieze_tile.build import ARRAYS
from frieze_tile.kits import load_kit
from frieze_tile.views.__main__ import committed


def views(*args):
    return subprocess.run([sys.executable, "-m", "frieze_tile.views", *args], cwd=ROOT, capture_output=True, text=True)


def test_copy_refuses_a_build_without_the_views(built, tmp_path):
    result = views("copy", "--kit", built.name, "--out", str(built.parent), "--to", str(tmp_path / "views"))
    assert result.returncode == 2
    assert len(result.stderr.strip().splitlines()) == 1 and "make views" in result.stderr
    assert not (tmp_path / "views").exists()


def test_copy_replaces_the_committed_views(built, tmp_path):
    out = tmp_path / "out"
    subprocess.run([sys.executable, "-m", "frieze_tile", "build", "--kit", built.name, "--out", str(out)],
                   cwd=ROOT, check=True, capture_output=True)
    assert views("write", "--kit", built.name, "--out", str(out)).returncode == 0
    target = tmp_path / "views" / built.name
    target.mkdir(parents=True)
    (target / "sram8t_array_9x9.lef").write_text("stale\n")
    result = views("copy", "--kit", built.name, "--out", str(out), "--to", str(tmp_path / "views"))
    assert result.returncode == 0, result.stderr
    expected = {name for names in committed(load_kit(built.name)).values() for name in names}
    assert {path.name for path in target.iterdir()} == expected
    for folder, names in committed(load_kit(built.name)).items():
        for name in names:
            assert (target / name).read_bytes() == (out / built.name / folder / name).read_bytes()


def test_an_unknown_kit_writes_nothing(tmp_path):
    result = views("write", "--kit", "nokit", "--out", str(tmp_path))
    assert result.returncode == 2 and "nokit" in result.stderr
    assert not any(tmp_path.iterdir())
