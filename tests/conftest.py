import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """The default sky130A build, made once in a folder of its own."""
    out = tmp_path_factory.mktemp("build")
    subprocess.run([sys.executable, "-m", "frieze_tile", "build", "--kit", "sky130A", "--out", str(out)],
                   cwd=ROOT, check=True, capture_output=True, text=True)
    return out / "sky130A"


def run_build(*args, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "frieze_tile", "build", *args],
                          cwd=cwd, capture_output=True, text=True)
