"""The datasheet made from the last signoff run, read back against the run's own files."""
from pathlib import Path

import pytest

from frieze_tile.extracted import CONFIGS
from frieze_tile.views import datasheet

from datasheet_check import Sources, check

ROOT = Path(__file__).resolve().parents[2]
RUN = "after-signoff"


@pytest.mark.parametrize("kit", sorted(CONFIGS))
def test_every_figure_equals_the_last_run(kit, tmp_path):
    assert datasheet.main(["--kit", kit, "--run", RUN, "--out", str(tmp_path)]) == 0
    text = (tmp_path / f"datasheet_{kit}.md").read_text()
    seen = check(text, Sources(ROOT, ROOT, CONFIGS[kit], kit), RUN)
    assert ("row", "corner", "value", "unit", "limit", "margin", "run") in seen
