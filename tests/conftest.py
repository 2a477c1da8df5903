import subprocess
import sys
from pathlib import Path

import pytest

from frieze_tile.kits import KITS

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session", params=KITS)
def built(request, tmp_path_factory):
    """The default build of each kit, made once in a folder of its own; the folder is named after the kit."""
    out = tmp_path_factory.mktemp(f"build-{request.param}")
    subprocess.run([sys.executable, "-m", "frieze_tile", "build", "--kit", request.param, "--out", str(out)],
                   cwd=ROOT, check=True, capture_output=True, text=True)
    return out / request.param


def run_build(*args, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "frieze_tile", "build", *args],
                          cwd=cwd, capture_output=True, text=True)
