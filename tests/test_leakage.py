import pytest

from frieze_tile.errors import InputError
from frieze_tile.liberty import leakage, library
from frieze_tile.measure import MeasureError
from test_liberty import cell

SOURCES = [("vdd", "vdd", 0.9), ("wbl_0", "wbl_0", 0.9), ("wblb_0", "wblb_0", 0.0), ("vss", "vss", 0.0)]


def written(tmp_path, text=None, **changes):
    planted = cell()
    for key, value in changes.items():
        setattr(planted, key, value)
    path = tmp_path / "sram8t_col16__tt_27.lib"
    path.write_text(text if text is not None else library.liberty_text(planted))
    return path


def test_stated_leakage_reads_back_both_states_and_the_cell_total(tmp_path):
    found, total = leakage.stated(written(tmp_path), "sram8t_col16")
    assert found == {"PRE_N": pytest.approx(1.8), "!PRE_N": pytest.approx(1.9)}
    assert total == pytest.approx(1.9)


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(InputError, match="missing"):
        leakage.stated(tmp_path / "none.lib", "sram8t_col16")


def test_a_garbled_liberty_fails(tmp_path):
    text = library.liberty_text(cell()).replace("leakage_power () {", "leakage_power () {{", 1)
    with pytest.raises(InputError):
        leakage.stated(written(tmp_path, text), "sram8t_col16")


def test_a_liberty_without_one_of_the_states_fails(tmp_path):
    with pytest.raises(InputError, match="expected PRE_N and !PRE_N"):
        leakage.stated(written(tmp_path, leakage={"PRE_N": 1.8}), "sram8t_col16")


def test_a_liberty_in_another_unit_fails(tmp_path):
    text = library.liberty_text(cell()).replace('leakage_power_unit : "1nW"', 'leakage_power_unit : "1uW"')
    with pytest.raises(InputError, match="leakage_power_unit"):
        leakage.stated(written(tmp_path, text), "sram8t_col16")


def test_delivered_power_is_the_sum_over_the_sources_by_hand():
    log = "i(vvdd) = -2.000000e-09\ni(vwbl_0) = -1.0e-09\ni(vwblb_0) = 3.0e-10\ni(vvss) = 2.9e-09\n"
    # 0.9 V * 2 nA + 0.9 V * 1 nA; the sources at 0 V deliver nothing
    assert leakage.delivered(log, SOURCES) == pytest.approx(2.7)


@pytest.mark.parametrize("log", ["i(vvdd) = -2e-09\ni(vwbl_0) = -1e-09\ni(vvss) = 2e-09\n",
                                 "i(vvdd) = -2e-09\ni(vwbl_0) = nan1\ni(vwblb_0) = 0\ni(vvss) = 2e-09\n",
                                 "i(vvdd) = -2e-09\ni(vvdd) = -2e-09\ni(vwbl_0) = 0\ni(vwblb_0) = 0\ni(vvss) = 0\n"],
                         ids=["missing", "garbled", "twice"])
def test_a_missing_or_garbled_current_fails(log):
    with pytest.raises(MeasureError):
        leakage.delivered(log, SOURCES)


def test_a_power_drawn_into_the_supply_fails():
    with pytest.raises(MeasureError, match="not a positive power"):
        leakage.delivered("i(vvdd) = 1e-09\ni(vwbl_0) = 0\ni(vwblb_0) = 0\ni(vvss) = 0\n", SOURCES)


@pytest.mark.parametrize("ratio, ok", [(1.34, True), (1.36, False), (1 / 1.34, True), (1 / 1.36, False)],
                         ids=["inside_above", "past_above", "inside_below", "past_below"])
def test_a_stated_leakage_just_past_its_bound_fails_on_either_side(ratio, ok):
    powers = {"PRE_N": [1.0, 2.0, 3.0], "!PRE_N": [2.0, 2.0, 2.0]}
    lines = leakage.judge({"PRE_N": 2.0 * ratio, "!PRE_N": 2.0}, 2.0, powers)
    assert [good for _, good in lines] == [ok, True, True]


@pytest.mark.parametrize("first, second", [(1.0, 3.0), (3.0, 1.0)], ids=["greater_second", "greater_first"])
def test_the_cell_total_is_judged_against_the_leakier_state_in_either_order(first, second):
    powers = {"PRE_N": [first] * 3, "!PRE_N": [second] * 3}
    stated = {"PRE_N": first, "!PRE_N": second}
    assert all(good for _, good in leakage.judge(stated, max(first, second), powers))
    assert not leakage.judge(stated, min(first, second), powers)[-1][1]


def test_a_state_without_fresh_runs_fails():
    with pytest.raises(MeasureError, match="no fresh operating point"):
        leakage.judge({"PRE_N": 1.0, "!PRE_N": 1.0}, 1.0, {"PRE_N": [1.0]})
