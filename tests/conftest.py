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


AFTER_SIGNOFF = ROOT / "tests" / "after_signoff"


def pytest_addoption(parser):
    parser.addoption("--after-signoff", action="store_true",
                     help="run the second-method checks, which read the figures of the last signoff run")


def pytest_ignore_collect(collection_path, config):
    # The second-method checks need a whole signoff run, so make test runs them after it. Any
    # other path is left to pytest's own rules (None), so that --ignore still works.
    inside = AFTER_SIGNOFF == collection_path or AFTER_SIGNOFF in collection_path.parents
    if inside and not config.getoption("--after-signoff"):
        return True
    return None
