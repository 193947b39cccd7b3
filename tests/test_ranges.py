"""The ranges summary against run folders with known figures."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc" / "plots"))
import ranges  # noqa: E402

LEVELS = [0.4511, 0.6372, 0.9, 1.271]
FREQUENCIES = [1.5e9, 1.9e9]
BATTERIES = [3.6, 3.8]
CORNERS = ["tt", "ss_cold"]


def run_folder(root, bench, name, params, post):
    """A run folder as signoff leaves it: its deck with the run's .param lines last, and the post's output."""
    folder = root / "spec" / bench / name
    folder.mkdir(parents=True)
    deck = ["* deck", ".param emf=0.9 freq=1.9e9", ".param v_high=3.6"]
    deck += [f".param {key}={value}" for key, value in params.items()]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    (folder / "post.log").write_text(post)
    (folder / "cells.spice").write_text("* The cells of the bench\n* core, extracted by the project\n")
    return folder


def level_post(swing=(98.0, 97.0), cycles=(20, 20), duty=(50.5, 49.5), vpeak=1.8, idd=4.5):
    lines = ["# largest device voltage across drv1.n.gs", "vx_v = 1.65", f"idd_ma = {idd}"]
    for side in range(2):
        lines += [f"swing_pct = {swing[side]}", f"cycles = {cycles[side]}"]
        if duty[side] is not None:
            lines.append(f"duty_pct = {duty[side]}")
    lines += [f"vpeak = {vpeak}", "vwell = -1.6"]
    return "\n".join(lines) + "\n"


def peak_post(vpeak):
    return f"# largest device voltage across drv1.n.gs\nvpeak = {vpeak}\nvwell = -1.5\n"


LOAD_POST = ("dip_mv = 10.2\ndip_settle_ns = 338\ndip_overshoot_mv = 0.0002\nrise_mv = 10.1\nrise_settle_ns = 340\n"
             "rise_overshoot_mv = 0.0001\nload_offset_mv = -0.18\n")


def write_ranges(root, level=None, battery=None, skip=()):
    """A make ranges folder at tt and ss_cold; level and battery map (corner, value) to a post text."""
    level = level or {}
    battery = battery or {}
    for corner in CORNERS:
        vdd = 3.3 if corner == "tt" else 3.0
        for emf in LEVELS:
            if (corner, emf) not in skip:
                run_folder(root / "level", "level", f"{corner}_emf_{emf}", {"vdd": vdd, "emf": emf},
                           level.get((corner, emf), level_post()))
        for hz in FREQUENCIES:
            run_folder(root / "frequency", "level", f"{corner}_freq_{hz}", {"vdd": vdd, "freq": hz},
                       level_post(idd=4.5 * hz / 1.9e9))
        run_folder(root / "loadstep", "loadstep", corner, {"vdd": vdd}, LOAD_POST)
        for value in BATTERIES:
            for bench in ("stress", "enable"):
                run_folder(root / "battery" / "vdd", bench, f"{corner}_vdd_{value}", {"vdd": value},
                           battery.get((corner, bench, value), peak_post(1.8)))
            run_folder(root / "battery" / "surge", "surge", f"{corner}_v_high_{value}", {"vdd": vdd, "v_high": value},
                       battery.get((corner, "surge", value), peak_post(1.8)))


def gather(root):
    return ranges.gather(root, CORNERS, CORNERS, LEVELS, FREQUENCIES, BATTERIES)


def window(found, corner):
    return next(w for w in ranges.level_windows(found.level, CORNERS) if w.corner == corner)


# reading run folders

def test_last_param_wins(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* t\n.param emf=0.9 freq=1.9e9\nr1 a b 1\n.param emf=0.4511\n.PARAM vdd = 3.0\n")
    assert ranges.parameters(deck) == {"emf": "0.4511", "freq": "1.9e9", "vdd": "3.0"}
    assert ranges.parameter(tmp_path, "freq") == pytest.approx(1.9e9)
    with pytest.raises(ranges.RangeError):
        ranges.parameter(tmp_path, "v_high")
    deck.write_text(".param emf={level}\n")
    with pytest.raises(ranges.RangeError):
        ranges.parameter(tmp_path, "emf")


def test_corner_of_takes_the_longest_name():
    assert ranges.corner_of("ss_cold_emf_0.9", ["ss", "ss_cold"]) == "ss_cold"
    assert ranges.corner_of("ss_emf_0.9", ["ss_cold", "ss"]) == "ss"
    assert ranges.corner_of("tt", ["tt"]) == "tt"
    with pytest.raises(ranges.RangeError):
        ranges.corner_of("ff_hot_emf_0.9", CORNERS)


def test_post_with_an_error_is_a_failed_run(tmp_path):
    folder = run_folder(tmp_path, "level", "tt_emf_0.9", {"emf": 0.9}, "measure level: chain.dat is missing\n")
    figures, error = ranges.read_post(folder)
    assert not figures and "chain.dat is missing" in error
    (folder / "post.log").write_text("swing_pct = lots\n")
    assert "unreadable" in ranges.read_post(folder)[1]
    (folder / "post.log").unlink()
    assert "never finished" in ranges.read_post(folder)[1]


# the carrier-level window

def test_window_of_known_runs(tmp_path):
    write_ranges(tmp_path, level={("tt", 1.271): level_post(vpeak=1.957), ("ss_cold", 0.6372): level_post(swing=(80, 97)),
                                  ("ss_cold", 1.271): level_post(vpeak=1.908)})
    found = gather(tmp_path)
    assert found.failures == []
    tt, cold = window(found, "tt"), window(found, "ss_cold")
    assert tt.lowest.value == pytest.approx(0.4511) and tt.below is None
    assert tt.highest.value == pytest.approx(0.9) and tt.above.value == pytest.approx(1.271)
    assert cold.lowest.value == pytest.approx(0.9) and cold.below.value == pytest.approx(0.6372)
    assert cold.highest.value == pytest.approx(1.271) and cold.above is None
    assert ranges.goal_text(tt) == "high end short of +3 dB"
    assert ranges.goal_text(cold) == "low end short of -6 dB"


def test_a_working_run_past_a_failing_one_does_not_widen_the_window(tmp_path):
    write_ranges(tmp_path, level={("tt", 0.6372): level_post(cycles=(19, 20))})
    assert window(gather(tmp_path), "tt").lowest.value == pytest.approx(0.9)


@pytest.mark.parametrize("duty", [(53.2, 50.0), (50.0, 46.9), (50.0, None)])
def test_duty_outside_the_window_or_missing_fails_either_side(tmp_path, duty):
    write_ranges(tmp_path, level={("tt", 0.6372): level_post(duty=duty)})
    assert window(gather(tmp_path), "tt").lowest.value == pytest.approx(0.9)


def test_function_needs_both_ends_at_the_top(tmp_path):
    # 1.271 V keeps the devices within limits but loses the duty cycle, so it is no operating point
    write_ranges(tmp_path, level={("tt", 1.271): level_post(duty=(54.0, 46.0), vpeak=1.90)})
    tt = window(gather(tmp_path), "tt")
    assert tt.highest.value == pytest.approx(1.271)
    assert tt.top.value == pytest.approx(0.9)


def test_nominal_run_that_fails_gives_no_window(tmp_path):
    write_ranges(tmp_path, level={("ss_cold", 0.9): level_post(swing=(60, 60))})
    cold = window(gather(tmp_path), "ss_cold")
    assert cold.lowest is None and cold.below.value == pytest.approx(0.9)


def test_failed_and_missing_runs_are_listed(tmp_path):
    write_ranges(tmp_path, level={("tt", 0.6372): "measure level: no column v(out_p)\n"}, skip={("ss_cold", 0.4511)})
    found = gather(tmp_path)
    assert any("level at ss_cold, 0.4511: no run" in f for f in found.failures)
    assert any("tt_emf_0.6372" in f and "no column" in f for f in found.failures)
    assert window(found, "tt").lowest.value == pytest.approx(0.9)


# battery

def test_battery_limit_of_known_runs(tmp_path):
    write_ranges(tmp_path, battery={("ss_cold", "stress", 3.8): peak_post(1.96), ("tt", "surge", 3.6): peak_post(1.951)})
    limits = dict((corner, (last, failed)) for corner, last, failed in ranges.battery_limits(gather(tmp_path).battery, CORNERS))
    assert limits["ss_cold"] == (pytest.approx(3.6), pytest.approx(3.8))
    assert limits["tt"] == (None, pytest.approx(3.6))


def test_battery_with_a_bench_missing_stops_there(tmp_path):
    write_ranges(tmp_path)
    (tmp_path / "battery" / "vdd" / "spec" / "enable" / "tt_vdd_3.8" / "post.log").write_text("Traceback\n")
    found = gather(tmp_path)
    limits = dict((corner, (last, failed)) for corner, last, failed in ranges.battery_limits(found.battery, CORNERS))
    assert limits["tt"] == (pytest.approx(3.6), pytest.approx(3.8))
    assert limits["ss_cold"] == (pytest.approx(3.8), None)
    assert any("tt_vdd_3.8" in f for f in found.failures)


# summary and exit status

def test_summary_names_the_run_of_each_figure(tmp_path, capsys):
    write_ranges(tmp_path, level={("tt", 1.271): level_post(vpeak=1.957)})
    grid = ["--corners", "tt,ss_cold", "--battery-corners", "tt,ss_cold", "--levels", "0.4511,0.6372,0.9,1.271",
            "--frequencies", "1.5e9,1.9e9", "--batteries", "3.6,3.8"]
    assert ranges.main([str(tmp_path), *grid]) == 0
    text = (tmp_path / "summary.md").read_text()
    assert "| tt | 0.451 V (-6 dB) or less, tt_emf_0.4511 | 0.900 V (+0 dB), tt_emf_0.9 |" in text
    assert "| tt | 1.50 | 97.0 | 49.50 to 50.50 | 3.55 | yes | tt_freq_1500000000.0 |" in text
    assert "None." in text


def test_summary_is_written_when_a_part_is_missing(tmp_path):
    write_ranges(tmp_path)
    for run in (tmp_path / "loadstep" / "spec" / "loadstep").iterdir():
        for file in run.iterdir():
            file.unlink()
        run.rmdir()
    grid = ["--corners", "tt,ss_cold", "--battery-corners", "tt,ss_cold", "--levels", "0.4511,0.6372,0.9,1.271",
            "--frequencies", "1.5e9,1.9e9", "--batteries", "3.6,3.8"]
    assert ranges.main([str(tmp_path), *grid]) == 1
    text = (tmp_path / "summary.md").read_text()
    assert "holds no runs" in text


def test_datasheet_needs_its_markers(tmp_path):
    write_ranges(tmp_path)
    for corner in CORNERS:
        time = np.linspace(0, 3e-6, 3001 * 20)
        vx = 1.65 - 0.01 * ((time >= 1e-6) & (time < 2e-6))
        lines = [" time v(vx)"] + [f" {t:.9e} {v:.9e}" for t, v in zip(time, vx)]
        (tmp_path / "loadstep" / "spec" / "loadstep" / corner / "loadstep.dat").write_text("\n".join(lines) + "\n")
    sheet = tmp_path / "datasheet.md"
    sheet.write_text("# Sheet\n")
    grid = ["--corners", "tt,ss_cold", "--battery-corners", "tt,ss_cold", "--levels", "0.4511,0.6372,0.9,1.271",
            "--frequencies", "1.5e9,1.9e9", "--batteries", "3.6,3.8"]
    assert ranges.main([str(tmp_path), *grid, "--datasheet", str(sheet), "--plots", str(tmp_path)]) == 1
    sheet.write_text("# Sheet\n<!-- ranges: generated x -->\n<!-- end ranges -->\n"
                     "<!-- range curves: generated x -->\n<!-- end range curves -->\n")
    assert ranges.main([str(tmp_path), *grid, "--datasheet", str(sheet), "--plots", str(tmp_path),
                        "--label", "test runs"]) == 0
    text = sheet.read_text()
    assert "| Carrier EMF, peak per side, full function, devices at 1.95 V or less | tt | 0.451 V (-6 dB) | 1.271 V (+3 dB) |" in text
    assert "| Battery, stress, enable and surge at 1.95 V or less | ss_cold | 3.80 V |" in text
    assert "on the extracted core with the APR and the setpoint as schematics" in text
    assert (tmp_path / "loadstep.png").is_file() and (tmp_path / "level.png").is_file()
    # one run on the schematic among extracted ones is refused
    (tmp_path / "level" / "spec" / "level" / "tt_emf_0.9" / "cells.spice").write_text("* core\n")
    assert ranges.main([str(tmp_path), *grid, "--datasheet", str(sheet), "--plots", str(tmp_path)]) == 1
