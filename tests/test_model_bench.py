"""The model bench's measurements against signals with known answers."""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

CASES = Path(__file__).parent / "cases" / "model_bench"
FREQUENCY = measure.CARRIER_HZ
PERIOD = 1 / FREQUENCY
OMEGA = 2 * np.pi * FREQUENCY


def sine_time(periods=40, points=400):
    return np.linspace(0, periods * PERIOD, periods * points + 1)


def window(time):
    return measure.last_window(time, PERIOD, 20)


def write_table(path, scale_name, scale, columns):
    with open(path, "w") as handle:
        handle.write(f" {scale_name} " + " ".join(columns) + "\n")
        for i, value in enumerate(scale):
            handle.write(f" {value:.12e} " + " ".join(f"{columns[name][i]:.12e}" for name in columns) + "\n")


# delay between two differential signals

@pytest.mark.parametrize("delay", [30e-12, 120e-12, 400e-12])
def test_delay_of_a_shifted_sine(delay):
    time = sine_time()
    reference = 0.9 * np.sin(OMEGA * time)
    delayed = 1.6 * np.sin(OMEGA * (time - delay))
    assert measure.edge_delay(time, reference, delayed, *window(time)) == pytest.approx(delay, abs=0.05e-12)


def test_delay_through_an_inverting_stage():
    time = sine_time()
    reference = np.sin(OMEGA * time)
    inverted = -np.sin(OMEGA * (time - 70e-12))
    assert measure.edge_delay(time, reference, inverted, *window(time), inverting=True) == pytest.approx(70e-12, abs=0.05e-12)


def test_delay_pairs_the_opposite_edge_only_when_inverting():
    time = sine_time()
    reference = np.sin(OMEGA * time)
    inverted = -np.sin(OMEGA * (time - 70e-12))
    wrong = measure.edge_delay(time, reference, inverted, *window(time))
    assert wrong == pytest.approx(70e-12 + PERIOD / 2, abs=0.05e-12)


def test_delay_averages_both_edges():
    # An offset moves the rising crossing late and the falling one early by the same time.
    time = sine_time()
    reference = np.sin(OMEGA * time)
    skew = 25e-12
    delayed = np.sin(OMEGA * (time - 60e-12)) - np.sin(OMEGA * skew)
    start, stop = window(time)
    assert measure.edge_delay(time, reference, delayed, start, stop) == pytest.approx(60e-12, abs=0.05e-12)
    rises = measure.crossings(time, delayed, 0.0, "rise")
    first = measure.crossings(time, reference, 0.0, "rise")
    first = first[first >= start][0]
    assert rises[rises > first][0] - first == pytest.approx(60e-12 + skew, abs=0.05e-12)


def test_delay_without_output_crossings_fails():
    time = sine_time()
    with pytest.raises(measure.MeasureError):
        measure.edge_delay(time, np.sin(OMEGA * time), np.full_like(time, 0.4), *window(time))


# slope at the zero crossing

@pytest.mark.parametrize("amplitude", [0.5, 1.7])
def test_slope_of_a_sine_at_its_crossings(amplitude):
    time = sine_time(points=200)
    value = amplitude * np.sin(OMEGA * (time - 40e-12))
    assert measure.crossing_slope(time, value, *window(time)) == pytest.approx(OMEGA * amplitude, rel=1e-3)


def test_slope_averages_rising_and_falling_edges():
    # A triangle that rises at 3 V/ns for a quarter of its 400 ps period and falls at 1 V/ns.
    period = 400e-12
    time = np.linspace(0, 40 * period, 40 * 400 + 1)
    phase = (time % period) / period
    value = np.where(phase < 0.25, -0.15 + 1.2 * phase, 0.15 - 0.4 * (phase - 0.25))
    assert measure.crossing_slope(time, value, 20 * period, 40 * period) == pytest.approx(2e9, rel=1e-6)
    assert measure.crossing_slope(time, value, 20.2 * period, 40 * period) == pytest.approx(2e9, rel=1e-6)


def test_slope_without_both_edges_fails():
    time = sine_time()
    ramp = (time - time[-1] / 2) * 1e9
    with pytest.raises(measure.MeasureError):
        measure.crossing_slope(time, ramp, *window(time))


# stage currents and resistances

def test_stage_currents_follow_the_branch_signs():
    time = sine_time()
    ripple = 4e-3 * np.sin(OMEGA * time)
    supply = -3.0e-3 + ripple
    vx_source = -2.7e-3 - ripple
    first, second = measure.stage_currents(time, supply, vx_source, *window(time))
    assert first == pytest.approx(3.0e-3, rel=1e-6)
    assert second == pytest.approx(5.7e-3, rel=1e-6)


def test_stage_currents_with_a_sinking_vx_source():
    time = sine_time()
    first, second = measure.stage_currents(time, np.full_like(time, -4e-3), np.full_like(time, 1e-3), *window(time))
    assert (first, second) == pytest.approx((4e-3, 3e-3))


def test_stage_resistances():
    assert measure.stage_resistances(3.3, 1.65, 3e-3, 5.7e-3) == pytest.approx((550.0, 1.65 / 5.7e-3))
    assert measure.stage_resistances(3.0, 1.0, 4e-3, 2e-3) == pytest.approx((500.0, 500.0))


@pytest.mark.parametrize("vdd, vx, first, second", [
    (3.3, 1.65, -3e-3, 5.7e-3),
    (3.3, 1.65, 3e-3, 0.0),
    (3.3, 3.4, 3e-3, 5.7e-3),
    (3.3, 1.65, np.nan, 5.7e-3),
])
def test_stage_resistances_reject_impossible_points(vdd, vx, first, second):
    with pytest.raises(measure.MeasureError):
        measure.stage_resistances(vdd, vx, first, second)


# slope of a swept curve

def test_swept_slope_of_a_falling_line():
    vx = np.linspace(1.62, 1.68, 601)
    current = 0.03 - 2.0 * (vx - 1.62)
    slope, at = measure.slope_at_level(vx, current, 0.01)
    assert slope == pytest.approx(-2.0)
    assert at == pytest.approx(1.63)


@pytest.mark.parametrize("level", [2.3, 0.041, 3.99])
def test_swept_slope_of_a_parabola(level):
    # 0.041 and 3.99 fall in the first and last steps of the sweep.
    sweep = np.linspace(1.2, 3.0, 361)
    found, at = measure.slope_at_level(sweep, (sweep - 1.0) ** 2, level)
    assert found == pytest.approx(2 * np.sqrt(level), rel=1e-3)
    assert at == pytest.approx(1 + np.sqrt(level), rel=1e-3)


def test_swept_slope_of_a_logistic_curve():
    vx = np.arange(1.62, 1.68 + 1e-9, 20e-6)
    current = 0.03 / (1 + np.exp((vx - 1.65) / 1e-3))
    slope, at = measure.slope_at_level(vx, current, 0.015)
    assert slope == pytest.approx(-0.03 / 4e-3, rel=1e-3)
    assert at == pytest.approx(1.65, abs=1e-7)


def test_swept_slope_outside_the_range_fails():
    vx = np.linspace(1.62, 1.68, 61)
    with pytest.raises(measure.MeasureError):
        measure.slope_at_level(vx, 0.03 - 0.1 * (vx - 1.62), 0.05)


def test_slope_at_a_point_of_a_parabola():
    sweep = np.linspace(1.2, 3.0, 361)
    assert measure.slope_at(sweep, (sweep - 1.0) ** 2, 2.345) == pytest.approx(2 * 1.345, rel=1e-6)


def test_slope_outside_the_sweep_fails():
    sweep = np.linspace(1.62, 1.68, 61)
    with pytest.raises(measure.MeasureError):
        measure.slope_at(sweep, 0.03 - 6.0 * (sweep - 1.62), 1.61)


def test_swept_slope_with_two_crossings_fails():
    sweep = np.linspace(-1, 1, 41)
    with pytest.raises(measure.MeasureError):
        measure.slope_at_level(sweep, sweep ** 2, 0.5)


# DC sweep tables

def test_sweep_table_reads():
    table = measure.read_sweep(CASES / "sweep_good.txt", ["ipass", "bias"])
    assert table["sweep"][0] == pytest.approx(1.62)
    assert table["ipass"][1] == pytest.approx(2.9437060283e-02)
    assert np.all(table["bias"] == 1e-5)


@pytest.mark.parametrize("name", [
    "sweep_missing.txt", "sweep_time_scale.txt", "sweep_short_row.txt", "sweep_nan.txt",
    "sweep_header_only.txt", "sweep_falling.txt", "sweep_garbled.txt",
])
def test_bad_sweep_tables_fail(name):
    with pytest.raises(measure.MeasureError):
        measure.read_sweep(CASES / name, ["ipass"])


def test_sweep_table_without_a_column_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_sweep(CASES / "sweep_good.txt", ["ipass", "igate"])


# noise summaries

def test_noise_summary_gives_its_total():
    summary = measure.read_noise_summary(CASES / "noise_summary.txt")
    assert measure.output_noise(summary) == pytest.approx(5.2667293062e-04)


@pytest.mark.parametrize("name", [
    "noise_negative.txt", "noise_total_nan.txt", "noise_silent_resistor.txt", "noise_no_resistor.txt",
])
def test_doubtful_noise_fails(name):
    with pytest.raises(measure.MeasureError):
        measure.output_noise(measure.read_noise_summary(CASES / name))


@pytest.mark.parametrize("name", ["noise_garbled.txt", "noise_no_total.txt", "noise_missing.txt"])
def test_unreadable_noise_summary_fails(name):
    with pytest.raises(measure.MeasureError):
        measure.read_noise_summary(CASES / name)


# ngspice logs

def test_clean_log_passes():
    bench.check_log(CASES / "log_clean.txt")


@pytest.mark.parametrize("name", [
    "log_no_vector.txt", "log_timestep.txt", "log_transient_op.txt", "log_empty.txt", "log_missing.txt",
])
def test_failed_run_log_fails(name):
    with pytest.raises((measure.MeasureError, OSError)):
        bench.check_log(CASES / name)


# block readings of the bench

def stage_tables(folder, currents, delays, run=30e-9):
    time = np.linspace(0, run, int(run / PERIOD * 200) + 1)
    for key, supply in bench.SUPPLIES.items():
        first, second = currents[key]
        to_mid, to_out = delays[key]
        carrier = 0.8 * np.sin(OMEGA * time)
        mid = -1.6 * np.sin(OMEGA * (time - to_mid))
        out = 1.7 * np.sin(OMEGA * (time - to_out))
        write_table(folder / f"stages_{key}.dat", "time", time, {
            "v(in_p)": carrier / 2, "v(in_n)": -carrier / 2,
            "v(xcore.mid_p)": supply * 0.75 + mid / 2, "v(xcore.mid_n)": supply * 0.75 - mid / 2,
            "v(out_p)": supply / 4 + out / 2, "v(out_n)": supply / 4 - out / 2,
            "i(vsup)": np.full_like(time, -first), "i(vvx)": np.full_like(time, first - second),
        })


def test_stage_readings(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "STAGE_RUN", 30e-9)
    currents = {"3v0": (2.5e-3, 5.0e-3), "3v3": (3.0e-3, 5.7e-3), "3v6": (3.3e-3, 6.4e-3)}
    delays = {"3v0": (75e-12, 135e-12), "3v3": (68e-12, 119e-12), "3v6": (62e-12, 107e-12)}
    stage_tables(tmp_path, currents, delays)
    found = bench.stages(tmp_path, "3v3", lambda text: None)
    assert found["r_fir_3v0"] == pytest.approx(1.5 / 2.5e-3, rel=1e-4)
    assert found["r_sec_3v6"] == pytest.approx(1.8 / 6.4e-3, rel=1e-4)
    assert found["delay_3v0"] == pytest.approx(135e-12, abs=0.1e-12)
    assert found["delay_3v6"] == pytest.approx(107e-12, abs=0.1e-12)
    assert found["slope_mid"] == pytest.approx(OMEGA * 1.6, rel=1e-3)
    assert found["slope_out"] == pytest.approx(OMEGA * 1.7, rel=1e-3)
    assert found["running"] == pytest.approx(2.7e-3, rel=1e-4)


def test_short_stage_table_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "STAGE_RUN", 40e-9)
    currents = {key: (3e-3, 5.7e-3) for key in bench.SUPPLIES}
    delays = {key: (68e-12, 119e-12) for key in bench.SUPPLIES}
    stage_tables(tmp_path, currents, delays, run=30e-9)
    with pytest.raises(measure.MeasureError):
        bench.stages(tmp_path, "3v3", lambda text: None)


def apr_table(path, passing, sink, tilt=1e-3, own=np.zeros_like):
    """An APR sweep whose supply pins draw 34.1 uA at 1.62 V, rising by `tilt` amperes per volt of vx.

    sink is what apr draws through its sense pin, own what its sink on vx takes.
    """
    vx = np.arange(1.62, 1.68 + 1e-9, 20e-6)
    write_table(path / "apr.dat", "v-sweep", vx, {
        "ipass": passing(vx), "iapr": 19.8e-6 + tilt * (vx - 1.62),
        "isetpoint": np.full_like(vx, 4.3e-6), "bias": np.full_like(vx, 10e-6), "isense": sink(vx),
        "isink": own(vx),
    })


def falling(vx):
    return np.clip(6.0 * (1.652 - vx), 0, 0.03)


def test_regulator_readings(tmp_path):
    apr_table(tmp_path, falling, np.zeros_like)
    found = bench.regulator(tmp_path, 2.7e-3, lambda text: None)
    assert found["apr_gm"] == pytest.approx(6.0, rel=1e-6)
    assert found["quiescent"] == pytest.approx(34.1e-6 + 1e-3 * (1.652 - 2.7e-3 / 6.0 - 1.62), rel=1e-6)
    assert found["sink"] == 0


def test_a_sink_on_vx_adds_exactly_its_current(tmp_path):
    apr_table(tmp_path, falling, np.zeros_like, tilt=0)
    without = bench.regulator(tmp_path, 2.7e-3, lambda text: None)
    apr_table(tmp_path, falling, lambda vx: np.full_like(vx, 300e-6), tilt=0)
    found = bench.regulator(tmp_path, 2.7e-3, lambda text: None)
    assert without["quiescent"] == pytest.approx(34.1e-6, rel=1e-9)
    assert found["sink"] == pytest.approx(300e-6, rel=1e-9)
    assert found["quiescent"] - without["quiescent"] == pytest.approx(300e-6, rel=1e-9)
    assert found["apr_gm"] == pytest.approx(without["apr_gm"], rel=1e-9)


def test_a_sink_moves_the_supply_current_of_the_model_by_its_size(tmp_path):
    from model import eldstack
    parameters = eldstack.read_parameters(ROOT / "tests" / "cases" / "model" / "parameters.txt")
    supply = {}
    for size in (0.0, 300e-6):
        apr_table(tmp_path, falling, lambda vx: np.full_like(vx, size), tilt=0)
        found = bench.regulator(tmp_path, 2.7e-3, lambda text: None)
        figures = eldstack.evaluate({**parameters, "apr_gm": found["apr_gm"], "quiescent": found["quiescent"]})
        supply[size] = figures["idd_model_ma"]
    assert supply[300e-6] - supply[0.0] == pytest.approx(0.3, rel=1e-9)


def test_apr_gain_is_taken_where_the_pass_device_also_feeds_the_sink(tmp_path):
    # A square-law pass curve, whose slope 2 * sqrt(k * I) tells which current it was taken at.
    k, top = 100.0, 1.675

    def square_law(vx):
        return k * np.clip(top - vx, 0, None) ** 2

    apr_table(tmp_path, square_law, lambda vx: np.full_like(vx, 0.9e-3))
    found = bench.regulator(tmp_path, 2.7e-3, lambda text: None)
    assert found["apr_gm"] == pytest.approx(2 * np.sqrt(k * 3.6e-3), rel=1e-4)
    assert found["apr_gm"] != pytest.approx(2 * np.sqrt(k * 2.7e-3), rel=1e-2)


def test_a_sink_that_follows_vx_sets_the_operating_point(tmp_path):
    # A 5 kohm sink: 6 (1.652 - vx) - vx / 5000 = 2.7 mA.
    apr_table(tmp_path, falling, lambda vx: vx / 5000)
    found = bench.regulator(tmp_path, 2.7e-3, lambda text: None)
    at = (6.0 * 1.652 - 2.7e-3) / (6.0 + 1 / 5000)
    assert found["apr_gm"] == pytest.approx(6.0, rel=1e-6)
    assert found["sink"] == pytest.approx(at / 5000, rel=1e-6)
    assert found["quiescent"] == pytest.approx(34.1e-6 + 1e-3 * (at - 1.62) + at / 5000, rel=1e-6)


def test_the_apr_sink_counts_in_the_gain_and_the_quiescent_current(tmp_path):
    # A sink of 2 A/V above 1.65 V: the output falls at 8 A/V there, and the running point moves down.
    def ramp(vx):
        return 2.0 * np.clip(vx - 1.65, 0, None)

    apr_table(tmp_path, falling, np.zeros_like, tilt=0, own=ramp)
    found = bench.regulator(tmp_path, 0.006e-3, lambda text: None)
    at = (6.0 * 1.652 + 2.0 * 1.65 - 0.006e-3) / 8.0
    assert found["apr_gm"] == pytest.approx(8.0, rel=1e-4)
    assert found["sink"] == pytest.approx(2.0 * (at - 1.65), rel=1e-3)
    assert found["quiescent"] == pytest.approx(34.1e-6 + 2.0 * (at - 1.65), rel=1e-3)


def test_regulator_without_the_sink_column_fails(tmp_path):
    vx = np.arange(1.62, 1.68 + 1e-9, 20e-6)
    write_table(tmp_path / "apr.dat", "v-sweep", vx, {
        "ipass": falling(vx), "iapr": np.full_like(vx, 20e-6),
        "isetpoint": np.full_like(vx, 4.3e-6), "bias": np.full_like(vx, 10e-6), "isense": np.zeros_like(vx),
    })
    with pytest.raises(measure.MeasureError):
        bench.regulator(tmp_path, 2.7e-3, lambda text: None)


def test_regulator_without_the_sense_column_fails(tmp_path):
    vx = np.arange(1.62, 1.68 + 1e-9, 20e-6)
    write_table(tmp_path / "apr.dat", "v-sweep", vx, {
        "ipass": falling(vx), "iapr": np.full_like(vx, 20e-6),
        "isetpoint": np.full_like(vx, 4.3e-6), "bias": np.full_like(vx, 10e-6), "isink": np.zeros_like(vx),
    })
    with pytest.raises(measure.MeasureError):
        bench.regulator(tmp_path, 2.7e-3, lambda text: None)


def test_regulator_with_a_rising_pass_current_fails(tmp_path):
    apr_table(tmp_path, lambda vx: 6.0 * (vx - 1.62), np.zeros_like)
    with pytest.raises(measure.MeasureError):
        bench.regulator(tmp_path, 2.7e-3, lambda text: None)


def test_regulator_without_running_current_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        bench.regulator(tmp_path, -0.1e-3, lambda text: None)


def test_chain_readings(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "CHAIN_RUN", 30e-9)
    time = np.linspace(0, 30e-9, 12001)
    ripple = np.sin(OMEGA * time)
    write_table(tmp_path / "chain.dat", "time", time, {
        "v(vx)": 1.6475 + 0.02 * ripple, "v(vdd)": np.full_like(time, 3.294),
        "i(vsup)": -5.72e-3 + 1e-3 * ripple, "ipass": 2.73e-3 + 1e-3 * ripple,
    })
    found = bench.chain(tmp_path, lambda text: None)
    assert found["idd_chain"] == pytest.approx(5.72e-3, rel=1e-6)
    assert found["vx_chain"] == pytest.approx(1.6475, rel=1e-6)
    assert found["ipass_chain"] == pytest.approx(2.73e-3, rel=1e-6)


# parameter file

def test_parameters_round_trip_through_the_model(tmp_path):
    from model import eldstack
    values = {name: 1.0 + k / 7 for k, name in enumerate(eldstack.PARAMETERS)}
    path = tmp_path / "model_parameters.txt"
    bench.write_parameters(path, values, "3v3")
    assert eldstack.read_parameters(path) == pytest.approx(values, rel=1e-9)


def test_parameters_with_a_gap_fail(tmp_path):
    from model import eldstack
    values = {name: 1.0 for name in eldstack.PARAMETERS if name != "apr_gm"}
    with pytest.raises(measure.MeasureError):
        bench.write_parameters(tmp_path / "model_parameters.txt", values, "3v3")


def test_bench_without_its_run_folder_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1


@pytest.mark.parametrize("vdd", ["2.7", "3.3 V"])
def test_bench_at_an_unmeasured_supply_fails(tmp_path, monkeypatch, vdd):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    assert bench.main() == 1
    assert not (tmp_path / "model.log").exists()
