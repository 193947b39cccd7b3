"""The datasheet's tables against run folders with known answers.

The run folders under tests/cases/datasheet/ are made-up cases, written for these tests: the model.csv and
command.log of run/spec/model/tt come from no model run.
"""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/datasheet"
sys.path.insert(0, str(ROOT / "doc/plots"))
import datasheet  # noqa: E402
import mismatch  # noqa: E402
from runs import Run, RunError, read_figures, read_values, runs, spread  # noqa: E402


def point(corner, vdd, value, sample=None, extracted=True):
    return Run("chain", corner, vdd, sample, Path("."), extracted), value


KNOWN = [
    point("tt", 3.3, 51.4), point("tt", 3.3, 51.6),
    point("ss_hot", 3.0, 52.0),
    point("ff_cold", 3.6, 50.5),
    point("tt", 3.0, 51.2),
    point("tt", 3.3, 49.0, sample=1),
]


# min, typ and max

def test_characteristic_of_known_values():
    found = datasheet.characteristic(KNOWN)
    assert found.least == 50.5 and found.least_where == "ff_cold, 3.6 V"
    assert found.greatest == 52.0 and found.greatest_where == "ss_hot, 3.0 V"
    assert found.typical == pytest.approx(51.5)
    assert found.netlist == "extracted core"


def test_characteristic_in_both_orders():
    forward, backward = datasheet.characteristic(KNOWN), datasheet.characteristic(KNOWN[::-1])
    assert (backward.least, backward.typical, backward.greatest) == (forward.least, forward.typical, forward.greatest)
    assert backward.least_where == forward.least_where and backward.greatest_where == forward.greatest_where


def test_characteristic_leaves_out_samples_and_other_supplies_at_typical():
    found = datasheet.characteristic([point("tt", 3.3, 2.0), point("tt", 3.6, 8.0), point("tt", 3.3, 1.0, sample=1)])
    assert (found.least, found.typical, found.greatest) == (2.0, 2.0, 8.0)


def test_stepped_bench_is_named_by_its_corner():
    found = datasheet.characteristic([point("tt", 3.3, 0.01), point("ss_hot", 3.0, 0.04)], stepped=True)
    assert found.greatest_where == "ss_hot" and found.typical == 0.01


def test_characteristic_without_typical_fails():
    with pytest.raises(RunError, match="tt, 3.3 V"):
        datasheet.characteristic([point("ss_hot", 3.0, 52.0), point("tt", 3.6, 51.0)])


def test_characteristic_of_mixed_netlists_fails():
    with pytest.raises(RunError, match="mix"):
        datasheet.characteristic([point("tt", 3.3, 51.0), point("ss_hot", 3.0, 52.0, extracted=False)])


def test_limits_as_written():
    assert datasheet.limit_text({"name": "duty", "min": 47, "max": 53}) == "47 to 53"
    assert datasheet.limit_text({"name": "current_typ", "max": 10, "corners": ["tt"]}) == "≤ 10 at tt"
    assert datasheet.limit_text({"name": "vx_error", "max": 5, "at": {"vdd": [3.0, 3.6]}}) == "≤ 5 at 3.0 and 3.6 V"
    assert datasheet.limit_text({"name": "pm", "min": 50}) == "≥ 50"
    assert datasheet.limit_text({"name": "hardkey", "max": 1.95, "stretch": True}) == "≤ 1.95 (stretch)"
    with pytest.raises(RunError):
        datasheet.limit_text({"name": "none"})


def test_limits_come_from_the_configuration():
    limits = datasheet.read_limits(ROOT / "signoff/eldstack.toml")
    assert limits["duty"]["min"] == 47 and limits["duty"]["max"] == 53
    assert limits["pass_current"]["min"] == 0.2
    for _, items in datasheet.GROUPS:
        for item in items:
            rows = [item.row] if isinstance(item.row, str) else item.row
            assert all(row in limits for row in rows if row)


# reading a run

def test_runs_are_named_from_their_folders():
    found = {run.folder.name: run for run in runs(CASES / "run/spec", "chain")}
    assert (found["tt_vdd_3.0"].corner, found["tt_vdd_3.0"].vdd, found["tt_vdd_3.0"].sample) == ("tt", 3.0, None)
    assert (found["tt_sample_1"].corner, found["tt_sample_1"].sample) == ("tt", 1)
    assert found["ss_hot"].vdd == 3.0 and found["ss_hot"].extracted
    sample = {run.folder.name: run for run in runs(CASES / "mismatch/spec", "chain")}["tt_vdd_3.6_sample_1"]
    assert (sample.corner, sample.vdd, sample.sample) == ("tt", 3.6, 1)


def test_runs_at_a_moved_temperature(tmp_path):
    for name in ("ff_cold", "ff_cold_temp_85.0", "ss_cold_vdd_3.6_temp_-40"):
        folder = tmp_path / "hardkey" / name
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text("* hardkey\n.param vdd = 3.6\n")
        (folder / "cells.spice").write_text("* core, extracted by the project\n")
    found = {run.folder.name: run for run in runs(tmp_path, "hardkey")}
    assert found["ff_cold"].temp is None and found["ff_cold"].where == "ff_cold, 3.6 V"
    assert (found["ff_cold_temp_85.0"].corner, found["ff_cold_temp_85.0"].temp) == ("ff_cold", 85.0)
    assert found["ff_cold_temp_85.0"].where == "ff_cold, 3.6 V, 85 °C"
    assert (found["ss_cold_vdd_3.6_temp_-40"].corner, found["ss_cold_vdd_3.6_temp_-40"].temp) == ("ss_cold", -40.0)


def test_typical_leaves_out_a_moved_temperature():
    moved = Run("hardkey", "tt", 3.3, None, Path("."), True, 85.0)
    found = datasheet.characteristic([(moved, 1.9), point("tt", 3.3, 1.7)])
    assert found.typical == 1.7 and found.greatest_where == "tt, 3.3 V, 85 °C"


def test_table_of_a_run():
    points = datasheet.bench_points(CASES / "run/spec", "chain", "duty_pct", {})
    found = datasheet.characteristic(points)
    assert (found.least, found.typical, found.greatest) == (50.5, pytest.approx(51.5), 52.0)
    model = datasheet.characteristic(datasheet.bench_points(CASES / "run/spec", "model", "idd_err_pct", {}))
    assert model.typical == 3.5 and model.least_where == "tt, 3.3 V"


def test_run_without_supply_fails():
    with pytest.raises(RunError, match="no .param vdd"):
        runs(CASES / "broken/spec", "chain")


def test_missing_bench_fails():
    with pytest.raises(RunError, match="ratio"):
        runs(CASES / "run/spec", "ratio")


def test_figures_keep_each_side():
    assert read_figures(CASES / "run/spec/chain/tt/post.log", ["duty_pct"])["duty_pct"] == [51.4, 51.6]


def test_missing_or_garbled_figure_fails():
    with pytest.raises(RunError, match="rise_ps"):
        read_figures(CASES / "run/spec/chain/tt/post.log", ["duty_pct", "rise_ps"])
    with pytest.raises(RunError, match="unreadable"):
        read_figures(CASES / "post_garbled.log", ["duty_pct"])
    with pytest.raises(RunError, match="missing"):
        read_figures(CASES / "absent.log", ["duty_pct"])


def test_values():
    values = read_values(CASES / "run/spec/values.csv")
    assert [v.value for v in values if v.row == "duty" and v.where == "ss_hot"] == [52.0, 51.9]
    groups = datasheet.duty_groups(values)
    assert groups == {"tt": [51.4, 51.6], "ss_hot": [52.0, 51.9], "ff_cold": [50.5], "tt samples": [49.0, 49.5]}
    with pytest.raises(RunError):
        datasheet.duty_groups([v for v in values if v.row not in ("duty", "duty_mismatch")])


@pytest.mark.parametrize("name", ["values_no_netlist.csv", "values_garbled.csv", "values_short.csv", "absent.csv"])
def test_bad_values_fail(name):
    with pytest.raises(RunError):
        read_values(CASES / name)


def test_model_table():
    model = datasheet.read_model(CASES / "run/spec/model/tt/model.csv")
    assert list(model["phase_deg"]) == [-9.0, 0.0, 8.0]
    assert list(model["vdd_v"]) == [3.0, 3.3, 3.6]


@pytest.mark.parametrize("name", ["model_no_phase.csv", "model_garbled.csv", "absent.csv"])
def test_bad_model_table_fails(name):
    with pytest.raises(RunError):
        datasheet.read_model(CASES / name)


def test_datasheet_stops_on_a_missing_figure(tmp_path, capsys):
    page = tmp_path / "datasheet.md"
    page.write_text("kept\n")
    code = datasheet.main(["--run", str(CASES / "run"), "--mismatch", str(CASES / "mismatch"), "--samples", "2",
                           "--supplies", "3.0,3.6", "--datasheet", str(page), "--plots", str(tmp_path)])
    assert code == 1 and "post.log: no vx_sag_mv" in capsys.readouterr().err
    assert page.read_text() == "kept\n" and not list(tmp_path.glob("*.png"))


# generated blocks

def test_block_is_renewed_between_its_markers():
    text = "head\n<!-- curves: generated by x from old, do not edit -->\nold\n<!-- end curves -->\ntail\n"
    renewed = datasheet.replace_block(text, "curves", "new", ["one", "two"])
    assert renewed == "head\n<!-- curves: generated by doc/plots/datasheet.py from new, do not edit -->\none\ntwo\n<!-- end curves -->\ntail\n"


def test_block_without_markers_fails():
    with pytest.raises(RunError):
        datasheet.replace_block("no markers\n", "curves", "new", ["one"])


# mismatch summary

def test_spread_of_known_values():
    found = spread([51.0, 52.0, 50.0, 53.5])
    assert (found.count, found.mean, found.least, found.greatest) == (4, 51.625, 50.0, 53.5)
    assert found.sigma == pytest.approx(1.49304, rel=1e-4)
    assert spread([53.5, 50.0, 52.0, 51.0]) == found
    with pytest.raises(RunError):
        spread([51.0])


CORNERS = ["tt", "ss_cold"]


def lines_of(summary):
    return {(line.figure, line.corner, line.vdd): line for line in summary.lines}


def test_mismatch_summary():
    summary = mismatch.summarize(CASES / "mismatch/spec", 2, [3.0, 3.6], CORNERS)
    lines = lines_of(summary)
    assert list(lines) == [("duty_pct", "tt", 3.0), ("vx_err_pct", "tt", 3.0), ("duty_pct", "tt", 3.6),
                           ("vx_err_pct", "tt", 3.6), ("duty_pct", "ss_cold", 3.0), ("vx_err_pct", "ss_cold", 3.0),
                           ("duty_pct", "ss_cold", 3.6), ("vx_err_pct", "ss_cold", 3.6)]
    duty = lines["duty_pct", "tt", 3.0]
    assert (duty.samples, duty.values, duty.missed, duty.outside_goal) == (2, [51.0, 52.0, 50.0, 53.5], 1, 1)
    assert lines["vx_err_pct", "tt", 3.0].values == [0.10, 0.30] and lines["vx_err_pct", "tt", 3.0].missed == 0
    assert lines["vx_err_pct", "tt", 3.0].outside_goal is None
    assert lines["duty_pct", "tt", 3.6].missed == 0 and lines["vx_err_pct", "tt", 3.6].missed == 1
    assert lines["duty_pct", "tt", 3.6].samples == 1
    assert any("tt sample 2 at 3.6 V" in failure and "unreadable" in failure for failure in summary.failures)
    assert any("tt sample 2 at 3.6 V: no duty_mismatch value" in failure for failure in summary.failures)
    assert summary.extracted == {True}


def test_mismatch_summary_by_corner():
    """Known spreads at ss_cold, apart from tt's: a swapped corner or a value off by a factor of 2 shows."""
    lines = lines_of(mismatch.summarize(CASES / "mismatch/spec", 2, [3.0, 3.6], CORNERS))
    known = {
        ("duty_pct", "tt", 3.0): (51.625, 1.49304, 50.0, 53.5),
        ("vx_err_pct", "tt", 3.0): (0.20, 0.141421, 0.10, 0.30),
        ("duty_pct", "ss_cold", 3.0): (48.425, 0.590903, 47.6, 48.9),
        ("vx_err_pct", "ss_cold", 3.0): (0.30, 0.141421, 0.20, 0.40),
        ("duty_pct", "ss_cold", 3.6): (48.575, 1.405643, 46.5, 49.6),
        ("vx_err_pct", "ss_cold", 3.6): (2.35, 2.333452, 0.70, 4.0),
    }
    for key, (mean, sigma, least, greatest) in known.items():
        found = spread(lines[key].values)
        assert (found.mean, found.sigma, found.least, found.greatest) == (
            pytest.approx(mean, abs=1e-9), pytest.approx(sigma, rel=1e-5), least, greatest), key
    assert (lines["duty_pct", "ss_cold", 3.0].samples, lines["vx_err_pct", "ss_cold", 3.6].samples) == (2, 2)


def test_goal_counts_apart_from_the_locked_limit():
    lines = lines_of(mismatch.summarize(CASES / "mismatch/spec", 2, [3.0, 3.6], CORNERS))
    # sample 2 at ss_cold, 3.0 V has a side at 47.6 %: inside 47 to 53, outside 48 to 52
    assert (lines["duty_pct", "ss_cold", 3.0].missed, lines["duty_pct", "ss_cold", 3.0].outside_goal) == (0, 1)
    # sample 2 at ss_cold, 3.6 V has a side at 46.5 %: outside both
    assert (lines["duty_pct", "ss_cold", 3.6].missed, lines["duty_pct", "ss_cold", 3.6].outside_goal) == (1, 1)
    assert lines["vx_err_pct", "ss_cold", 3.6].missed == 0
    assert mismatch.DUTY_RANGE == (47.0, 53.0) and mismatch.DUTY_GOAL == (48.0, 52.0)


def test_mismatch_failures_by_corner():
    summary = mismatch.summarize(CASES / "mismatch/spec", 2, [3.0, 3.6], CORNERS)
    # values.csv has ss_cold's sample 1 at 3.6 V only under tt, so the corner must count
    assert "ss_cold sample 1 at 3.6 V: no duty_mismatch value in values.csv" in summary.failures
    assert not any(failure.startswith("ss_cold sample 1 at 3.0 V") for failure in summary.failures)
    assert any(failure.startswith("ss_cold_vdd_3.6_sample_3: a run outside samples 1 to 2 at tt and ss_cold")
               for failure in summary.failures)
    assert any(failure.startswith("ff_cold_vdd_3.0_sample_1: a run outside") for failure in summary.failures)
    # the corner's own run, without a sample, is not a mismatch sample
    assert not any(failure.startswith("ss_cold_vdd_3.0:") for failure in summary.failures)
    assert len(summary.failures) == 5


def test_mismatch_missing_and_garbled_at_ss_cold():
    summary = mismatch.summarize(CASES / "mismatch/spec", 3, [3.0, 3.6], CORNERS)
    assert "ss_cold sample 3 at 3.0 V: no run folder" in summary.failures
    assert any(failure.startswith("ss_cold sample 3 at 3.6 V:") and "post.log" in failure and "unreadable" in failure
               for failure in summary.failures)
    assert "tt sample 3 at 3.0 V: no run folder" in summary.failures
    assert lines_of(summary)["duty_pct", "ss_cold", 3.6].samples == 2


def test_mismatch_run_at_a_corner_not_asked_for():
    summary = mismatch.summarize(CASES / "mismatch/spec", 2, [3.0, 3.6], ["tt"])
    outside = [failure.split(":")[0] for failure in summary.failures if "a run outside samples 1 to 2 at tt," in failure]
    assert sorted(outside) == ["ff_cold_vdd_3.0_sample_1", "ss_cold_vdd_3.0_sample_1", "ss_cold_vdd_3.0_sample_2",
                               "ss_cold_vdd_3.6_sample_1", "ss_cold_vdd_3.6_sample_2", "ss_cold_vdd_3.6_sample_3"]
    assert {line.corner for line in summary.lines} == {"tt"}


def test_mismatch_summary_lists_missing_runs(tmp_path):
    summary = mismatch.summarize(CASES / "mismatch/spec", 3, [3.0, 3.3], CORNERS)
    assert "tt sample 3 at 3.0 V: no run folder" in summary.failures
    assert sum("at 3.3 V: no run folder" in failure for failure in summary.failures) == 6
    assert any("outside samples 1 to 3" in failure for failure in summary.failures)
    assert mismatch.main([str(tmp_path / "absent"), "--samples", "2", "--supplies", "3.0", "--corners", "tt"]) == 1
    assert "missing" in (tmp_path / "absent/summary.txt").read_text()


def test_mismatch_summary_file(tmp_path):
    shutil.copytree(CASES / "mismatch", tmp_path / "mismatch")
    code = mismatch.main([str(tmp_path / "mismatch"), "--samples", "2", "--supplies", "3.0,3.6",
                          "--corners", "tt,ss_cold"])
    assert code == 1
    text = (tmp_path / "mismatch/summary.txt").read_text()
    assert text.startswith("Chain at tt and ss_cold, mismatch samples 1 to 2 at 3.0 and 3.6 V")
    assert "Limits: duty_pct 47 to 53 % on each side, vx_err_pct at most 5 %; missed counts" in text
    assert "Goal: duty_pct 48 to 52 % on each side in every sample at tt and ss_cold" in text
    rows = {tuple(words[:3]): words[3:] for words in (line.split() for line in text.splitlines())
            if len(words) > 3 and words[0] in ("figure", "duty_pct", "vx_err_pct")}
    assert rows["figure", "corner", "vdd_v"][-2:] == ["missed", "outside_48_52"]
    assert rows["duty_pct", "ss_cold", "3.0"] == ["2", "4", "48.4250", "0.5909", "47.6000", "48.9000", "0", "1"]
    assert rows["duty_pct", "tt", "3.0"] == ["2", "4", "51.6250", "1.4930", "50.0000", "53.5000", "1", "1"]
    assert rows["vx_err_pct", "ss_cold", "3.6"][-2:] == ["0", "-"]
    assert rows["vx_err_pct", "tt", "3.6"][-5:] == ["few", "values", "for", "a", "spread"]
    assert "Failed or missing runs: 5" in text


@pytest.mark.parametrize("corners", ["tt,,ss_cold", "tt,tt", "TT", ""])
def test_mismatch_refuses_unreadable_corners(corners, tmp_path):
    with pytest.raises(SystemExit):
        mismatch.main([str(tmp_path), "--samples", "2", "--supplies", "3.0", "--corners", corners])


# the datasheet's mismatch parts

def test_mismatch_block_names_both_corners():
    summary = mismatch.summarize(CASES / "mismatch/spec", 2, [3.0], CORNERS)
    lines = datasheet.mismatch_block(summary)
    assert "the chain at tt and ss_cold with mismatch samples 1 to 2 at 3.0 V" in lines[0]
    assert "goal of 48 to 52 %, which every sample must hold at tt and ss_cold" in lines[0]
    assert lines[2].endswith("| Limit | Outside | Outside 48 to 52 % |")
    assert "| Duty cycle, each side (%) | ss_cold | 3.0 | 2 | 48.425 | 0.591 | 47.600 | 48.900 | 47 to 53 % | 0 | 1 |" in lines
    assert "| Duty cycle, each side (%) | tt | 3.0 | 2 | 51.625 | 1.493 | 50.000 | 53.500 | 47 to 53 % | 1 | 1 |" in lines
    assert "| Vx error against Vdd/2 (%) | ss_cold | 3.0 | 2 | 0.300 | 0.141 | 0.200 | 0.400 | ≤ 5 % | 0 | – |" in lines
    assert any(line.startswith("- ff_cold_vdd_3.0_sample_1: a run outside") for line in lines)


def test_mismatch_block_of_too_few_values_fails():
    summary = mismatch.summarize(CASES / "mismatch/spec", 2, [3.6], ["tt"])
    with pytest.raises(RunError, match="tt, 3.6 V"):
        datasheet.mismatch_block(summary)


def test_duty_groups_by_sample_corner():
    groups = datasheet.duty_groups(read_values(CASES / "mismatch/spec/values.csv"))
    assert groups["ss_cold samples"] == [48.4, 48.8, 47.6, 48.9, 46.5, 49.0]
    assert groups["tt samples"] == [51.0, 52.0, 50.0, 53.5, 50.5, 50.7]
    assert groups["ss_cold vdd=3.0"] == [48.7, 48.8]
    assert datasheet.sample_corners(groups) == ["tt", "ss_cold", "ff_cold"]


def test_duty_curve_and_captions_name_the_corners(tmp_path):
    summary = mismatch.summarize(CASES / "mismatch/spec", 2, [3.0, 3.6], CORNERS)
    assert datasheet.mismatch_duty(summary) == {"tt": [51.0, 52.0, 50.0, 53.5, 50.5, 50.7],
                                                "ss_cold": [48.4, 48.8, 47.6, 48.9, 49.2, 49.6, 46.5, 49.0]}
    data = {"duty": datasheet.duty_groups(read_values(CASES / "run/spec/values.csv")), "mismatch": summary,
            "duty_limit": {"min": 47, "max": 53}, "netlists": dict.fromkeys(["chain", "ratio", "loop", "step"], "schematic")}
    datasheet.draw_duty(data, "test run", tmp_path / "duty.png")
    assert (tmp_path / "duty.png").stat().st_size > 0
    caption = next(line for line in datasheet.curves_block(data, "test run") if line.startswith("*Duty cycle"))
    assert "the mismatch samples at tt, from values.csv of the test run" in caption
    assert "samples of `make mismatch` at tt and ss_cold" in caption


def test_characteristics_line_of_the_samples():
    data = {"table": [], "samples": (2, ["tt"], spread([49.0, 49.5]), "extracted core", "47 to 53")}
    line = datasheet.characteristics_block(data, "test run")[-1]
    assert line.startswith("| Duty cycle, each side, 2 mismatch samples at tt (σ 0.354 %) | 49.00 | 49.25 | 49.50 | %")
