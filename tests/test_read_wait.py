import pytest

from frieze_tile.studies import read_wait


@pytest.mark.parametrize("args", [["--kit", "nokit", "--corner", "ff_125", "--waits", "1"],
                                  ["--kit", "sky130A", "--corner", "ff_150", "--waits", "1"],
                                  ["--kit", "sky130A", "--corner", "ff_125", "--waits", "1,0"],
                                  ["--kit", "sky130A", "--corner", "ff_125", "--waits", "1,x"]],
                         ids=["unknown_kit", "unknown_corner", "zero_wait", "garbled_wait"])
def test_a_wrong_argument_fails_before_any_run(args, capsys):
    assert read_wait.main(args + ["--run", "case"]) == 1
    assert capsys.readouterr().err.startswith("read_wait: ")
