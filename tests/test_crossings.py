import statistics

import pytest

from frieze_tile.errors import InputError
from frieze_tile.studies import crossings
from frieze_tile.studies.crossings import Crossing, Outcome, Row

SKY130_WORST = {"hold_snm": "fs_125", "write_margin": "fs_125", "read_access": "fs_m40", "write_settle": "sf_m40"}
IHP_WORST = {"hold_snm": "ff_125", "write_margin": "sf_m40", "read_access": "ss_m40", "write_settle": "ss_125"}
SNM = Row("hold_snm", "hold", "snm_mv", 100, None, "mV")
ACCESS = Row("read_access", "access", "time_ns", None, 5, "ns")
SNM_SAMPLES = Row("hold_snm_mismatch", "hold", "snm_mv", 60, None, "mV", samples=40, statistic="3sigma")
ACCESS_SAMPLES = Row("read_access_mismatch", "access", "time_ns", None, 5, "ns", samples=40)


def by_bench(jobs, bench):
    return [crossing for crossing, name in jobs if name == bench]


def test_the_crossings_of_sky130a():
    jobs = crossings.plan("sky130A", 0.9, SKY130_WORST)
    assert len(set(jobs)) == len(jobs)
    rescap = {c for c, _ in jobs if c.kind == "rescap"}
    assert len(rescap) == 30
    assert {c.rescap for c in rescap} == {"high", "low"} and {c.supply for c in rescap} == {0.9}
    assert {c.temp for c in by_bench(jobs, "drv")} == {27} and len(by_bench(jobs, "drv")) == 10
    assert {c.name for c in by_bench(jobs, "pattern")} == {"ss_m40_high", "fs_m40_high", "ff_125_low",
                                                          "ff_125_typical_1.8v"}
    assert "ff_125_typical_1.8v" in {c.name for c in by_bench(jobs, "access")}
    for bench, corner in (("hold", "fs_125"), ("write", "fs_125"), ("access", "fs_m40"), ("settle", "sf_m40")):
        samples = [c for c in by_bench(jobs, bench) if c.kind == "mismatch"]
        assert sorted(c.seed for c in samples) == list(range(1, 41))
        assert {(c.corner, c.rescap, c.supply) for c in samples} == {(corner, "typical", 0.9)}


def test_the_crossings_of_ihp_sg13g2():
    jobs = crossings.plan("ihp-sg13g2", 0.8, IHP_WORST)
    assert {c.rescap for c, _ in jobs if c.kind == "rescap"} == {"wcs", "bcs"}
    assert {c.name for c in by_bench(jobs, "pattern")} == {"ss_m40_wcs", "ff_125_bcs", "ff_125_typ_1.2v"}
    assert {c.corner for c in by_bench(jobs, "write") if c.seed} == {"sf_m40"}


def test_no_crossings_or_header_for_nokit():
    with pytest.raises(InputError, match="nokit"):
        crossings.plan("nokit", 0.9, SKY130_WORST)
    with pytest.raises(InputError, match="nokit"):
        crossings.header("nokit", Crossing("rescap", "ss", -40, 0.9, "high"))


def test_a_corner_that_is_no_corner_fails():
    with pytest.raises(InputError, match="corner name"):
        crossings.plan("sky130A", 0.9, dict(SKY130_WORST, read_access="slow"))


def test_sky130a_header_swaps_the_resistor_and_capacitor_corner():
    text = crossings.header("sky130A", Crossing("rescap", "ss", -40, 0.9, "high"))
    assert "parameters_fet_ss.spice" in text and "corners/ss.spice" in text
    assert "parameters_res_high.spice" in text and "parameters_cap_high.spice" in text
    assert "rescap/res_high__cap_high.spice" in text and "rescap/res_high__cap_high__lin.spice" in text
    assert "_nom" not in text and "typical" not in text and "MC_MM_SWITCH=0" in text
    assert text.splitlines()[-3:] == [".option seed=1", ".temp -40", ".param vdd=0.9"]


def test_sky130a_header_of_a_sample_has_mismatch_and_its_seed():
    text = crossings.header("sky130A", Crossing("mismatch", "fs", 125, 0.9, "typical", 7))
    assert "MC_MM_SWITCH=1" in text and "parameters_fet_fs.spice" in text and ".option seed=7" in text


def test_ihp_header_takes_each_library_at_its_corner():
    text = crossings.header("ihp-sg13g2", Crossing("mismatch", "sf", -40, 0.8, "bcs", 3))
    for wanted in ("cornerMOSlv.lib mos_sf_mismatch", "cornerMOShv.lib mos_sf_mismatch", "cornerRES.lib res_bcs_mismatch",
                   "cornerCAP.lib cap_bcs_mismatch", "cornerHBT.lib hbt_typ_mismatch", "cornerDIO.lib dio_tt"):
        assert wanted in text
    assert ".option seed=3" in text


def test_a_resistor_corner_of_the_other_kit_fails():
    with pytest.raises(InputError, match="wcs"):
        crossings.header("sky130A", Crossing("rescap", "ss", -40, 0.9, "wcs"))


def test_a_library_without_the_section_fails(tmp_path):
    library = tmp_path / "libs.tech" / "combined" / "sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text(".lib tt\n.include continuous/parameters_fet_tt.spice\n.endl tt\n")
    with pytest.raises(InputError, match="no section ss"):
        crossings.header("sky130A", Crossing("rescap", "ss", -40, 0.9, "typical"), root=tmp_path)
    with pytest.raises(InputError, match="cannot be read"):
        crossings.header("ihp-sg13g2", Crossing("rescap", "ss", -40, 0.8, "typ"), root=tmp_path)


def test_bench_figures_are_read():
    assert crossings.bench_figures("snm_mv = 254.05\n\nleakage_q = 1\n") == {"snm_mv": 254.05, "leakage_q": 1.0}


@pytest.mark.parametrize("text, words", [("", "no figure"), ("snm_mv 254\n", "not of the form"),
                                         ("snm_mv = nan\n", "not a number"), ("snm_mv = 25x\n", "not a number"),
                                         ("snm_mv = 1\nsnm_mv = 2\n", "twice")])
def test_missing_or_garbled_bench_output_fails(text, words):
    with pytest.raises(InputError, match=words):
        crossings.bench_figures(text)


def test_a_figure_just_past_each_limit_is_missed():
    assert crossings.judge(SNM, 100.0) == "met"
    assert crossings.judge(SNM, 99.99) == "missed"
    assert crossings.judge(ACCESS, 5.0) == "met"
    assert crossings.judge(ACCESS, 5.001) == "missed"
    assert crossings.judge(SNM, None) == "missed"
    assert crossings.judge(Row("swing", "access", "swing_mv", None, None), 1.0) == "measured"


def outcome(bench, figures, seed=0, error=""):
    return Outcome("sky130A", Crossing("mismatch" if seed else "rescap", "fs", -40, 0.9, "typical", seed), bench,
                   figures, error, [f"{bench}: read0_most: RBL did not fall below 50 mV"] if figures is not None else [])


def test_a_figure_the_bench_did_not_print_is_missed_and_a_failed_bench_fails():
    [missed] = crossings.single_verdicts(outcome("access", {"rbl_before_rwl_mv": 800.0}), [ACCESS])
    assert missed.status == "missed" and missed.figure is None and "did not fall" in missed.detail
    [failed] = crossings.single_verdicts(outcome("access", None, error="singular matrix"), [ACCESS])
    assert failed.status == "failed" and "singular matrix" in failed.detail


@pytest.mark.parametrize("values", [(4.0, 6.0, 3.0), (6.0, 3.0, 4.0)])
def test_the_worst_sample_is_taken_in_either_order(values):
    samples = [outcome("access", {"time_ns": v}, seed=k + 1) for k, v in enumerate(values)]
    [verdict] = crossings.sample_verdicts(samples, [ACCESS])
    assert verdict.figure == 6.0 and verdict.status == "missed"
    assert f"seed {values.index(6.0) + 1}" in verdict.detail


def test_a_row_that_every_sample_must_hold_is_judged_beside_the_plain_rows_on_the_worst_sample():
    # 5.01 ns is just past the 5 ns limit, 4.99 ns just inside it
    for values, status in (((4.0, 5.01, 3.0), "missed"), ((4.99, 3.0, 4.0), "met")):
        samples = [outcome("access", {"time_ns": v}, seed=k + 1) for k, v in enumerate(values)]
        verdicts = crossings.sample_verdicts(samples, [ACCESS, ACCESS_SAMPLES])
        assert [v.row for v in verdicts] == [ACCESS, ACCESS_SAMPLES]
        assert {v.figure for v in verdicts} == {max(values)} and {v.status for v in verdicts} == {status}


def test_a_statistic_row_takes_three_sigma_below_the_mean():
    values = [300.0, 320.0, 340.0]
    samples = [outcome("hold", {"snm_mv": v}, seed=k + 1) for k, v in enumerate(values)]
    [verdict] = crossings.sample_verdicts(samples, [SNM, SNM_SAMPLES])
    assert verdict.row is SNM_SAMPLES
    assert verdict.figure == pytest.approx(statistics.mean(values) - 3 * statistics.stdev(values))
    samples[1] = outcome("hold", None, seed=2, error="the cell lost its value")
    [failed] = crossings.sample_verdicts(samples, [SNM, SNM_SAMPLES])
    assert failed.status == "failed" and "seed 2" in failed.detail


VALUES = "row,where,value,unit,netlist\n{rows}hold_snm_mismatch,\"tt_27, 3sigma of 40 samples\",320.9,mV,layout\n"


@pytest.mark.parametrize("first, second", [(("tt_27", 300.0), ("fs_125", 250.0)), (("fs_125", 250.0), ("tt_27", 300.0))])
def test_the_worst_corner_is_picked_in_either_order(tmp_path, first, second):
    rows = "".join(f"{row},{corner},{value},,layout\n" for row in ("hold_snm", "read_access")
                   for corner, value in (first, second))
    path = tmp_path / "values.csv"
    path.write_text(VALUES.format(rows=rows))
    assert crossings.worst_corners(path, {"hold_snm": "min", "read_access": "max"}) == {
        "hold_snm": "fs_125", "read_access": "tt_27"}


@pytest.mark.parametrize("rows, words", [("", "no value of row hold_snm"), ("hold_snm,tt_27,abc,mV,layout\n", "'abc'"),
                                         ("hold_snm,tt_27,,mV,layout\n", "''"),
                                         ("hold_snm,somewhere,300,mV,layout\n", "corner name")])
def test_a_missing_or_garbled_values_file_fails(tmp_path, rows, words):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.format(rows=rows))
    with pytest.raises(InputError, match=words):
        crossings.worst_corners(path, {"hold_snm": "min"})
    with pytest.raises(InputError, match="cannot be read"):
        crossings.worst_corners(tmp_path / "none.csv", {"hold_snm": "min"})


def test_the_rows_of_both_kits_are_read():
    for kit in ("sky130A", "ihp-sg13g2"):
        rows = {row.name: row for row in crossings.load_rows(kit)}
        assert rows["hold_snm"].low == 100 and rows["read_access"].high == 5
        assert rows["hold_snm_mismatch"].statistic == "3sigma" and rows["write_settle"].bench == "settle"
        assert rows["pattern_errors"].high == 0
