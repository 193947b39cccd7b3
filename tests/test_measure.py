"""The testbench figures against signals with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

PERIOD = 1 / measure.CARRIER_HZ


def square(duty, high=1.5, periods=40, points=200, edge=0.05, delay=0.1, period=PERIOD):
    """A trapezoid wave at the carrier, high for `duty` of each period at mid level."""
    time = np.linspace(0, periods * period, periods * points + 1)
    x = ((time / period - delay - duty / 2 + 0.5) % 1.0) - 0.5 + duty / 2
    return time, high * np.clip(np.minimum(x, duty - x) / edge + 0.5, 0, 1)


def write(path, scale, **columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(names) + "\n")
        for i, t in enumerate(scale):
            handle.write(f" {t:.12e} " + " ".join(f"{columns[name][i]:.9e}" for name in names) + "\n")


# duty, swing, cycles

@pytest.mark.parametrize("duty", [0.40, 0.50, 0.53])
def test_duty_of_known_wave(duty):
    time, value = square(duty)
    start, stop = measure.last_window(time, PERIOD, 20)
    assert measure.duty_pct(time, value, 0.75, start, stop) == pytest.approx(100 * duty, abs=0.2)


def test_duty_of_inverted_wave_is_the_complement():
    time, value = square(0.40)
    start, stop = measure.last_window(time, PERIOD, 20)
    assert measure.duty_pct(time, 1.5 - value, 0.75, start, stop) == pytest.approx(60, abs=0.2)


def test_duty_without_edges_fails():
    time = np.linspace(0, 40 * PERIOD, 4001)
    with pytest.raises(measure.MeasureError):
        measure.duty_pct(time, np.full_like(time, 1.2), 0.75, *measure.last_window(time, PERIOD, 20))


def test_swing_is_a_share_of_vx():
    time, value = square(0.5, high=1.5)
    start, stop = measure.last_window(time, PERIOD, 20)
    assert measure.swing_pct(time, value, 1.65, start, stop, PERIOD) == pytest.approx(100 * 1.5 / 1.65, rel=1e-3)
    assert measure.swing_pct(time, value / 2, 1.65, start, stop, PERIOD) == pytest.approx(50 * 1.5 / 1.65, rel=1e-3)


def test_swing_takes_the_smallest_period():
    time, value = square(0.5, high=1.5)
    start, stop = measure.last_window(time, PERIOD, 20)
    short = value.copy()
    short[(time > start + 4.9 * PERIOD) & (time < start + 6.1 * PERIOD)] *= 0.6
    assert measure.swing_pct(time, short, 1.5, start, stop, PERIOD) == pytest.approx(60, abs=0.5)


def test_cycles_counts_full_swings_only():
    time, value = square(0.5, high=1.6)
    start, stop = measure.last_window(time, PERIOD, 20)
    assert measure.cycles(time, value, 0.3 * 1.6, 0.7 * 1.6, start, stop) == 20
    assert measure.cycles(time, 0.6 + value / 4, 0.3 * 1.6, 0.7 * 1.6, start, stop) == 0


def test_cycles_counts_a_swing_that_ends_on_the_last_point():
    time, value = square(0.5, high=1.6)
    last = np.flatnonzero((value[:-1] <= 0.7 * 1.6) & (value[1:] > 0.7 * 1.6))[-1] + 1
    time, value = time[:last + 1], value[:last + 1]
    start, stop = measure.last_window(time, PERIOD, 20)
    assert measure.cycles(time, value, 0.3 * 1.6, 0.7 * 1.6, start, stop) == 20
    assert measure.cycles(time, value, 0.3 * 1.6, 0.7 * 1.6, start, stop - PERIOD / 100) == 19


@pytest.mark.parametrize("phase", [0.0, 0.05, 0.1, 0.13, 0.4, 0.6, 0.8])
def test_cycles_of_a_window_that_opens_on_any_part_of_the_wave(phase):
    time, value = square(0.5, high=1.6, edge=0.3)
    start = 10 * PERIOD + phase * PERIOD
    assert measure.cycles(time, value, 0.3 * 1.6, 0.7 * 1.6, start, start + 20 * PERIOD) == 20


@pytest.mark.parametrize("share", [0.05, 0.5, 0.95])
def test_cycles_of_a_window_that_opens_just_past_a_crossing(share):
    time, value = square(0.5, high=1.6, edge=0.3, points=40)
    rises = measure.crossings(time, value, 0.7 * 1.6, "rise")
    after = np.searchsorted(time, rises[10])
    start = rises[10] + share * (time[after] - rises[10])
    assert measure.cycles(time, value, 0.3 * 1.6, 0.7 * 1.6, start, start + 20 * PERIOD) == 20


def test_cycles_does_not_count_a_swing_that_ended_before_the_window():
    time, value = square(0.5, high=1.6, edge=0.05, delay=0.0)
    # the wave is high from 0 to half a period, so a window opening at a quarter starts past that rise
    start = 10.25 * PERIOD
    assert measure.cycles(time, value, 0.3 * 1.6, 0.7 * 1.6, start, start + 19.5 * PERIOD) == 19


def test_cycles_of_half_the_frequency():
    time = np.linspace(0, 40 * PERIOD, 8001)
    value = 0.8 - 0.8 * np.cos(np.pi * time / PERIOD)
    start, stop = measure.last_window(time, PERIOD, 20)
    assert measure.cycles(time, value, 0.48, 1.12, start, stop) == 10


# edge times

def trapezoid(rise, fall, high=1.5, periods=40, points=2000, slow=None):
    """A wave at the carrier with straight edges of the given 0 to 100 % times, high for half of each period.

    slow, if given, is (period number, rise time) for one edge that differs from the rest.
    """
    time = np.linspace(0, periods * PERIOD, periods * points + 1)
    value = np.zeros_like(time)
    for n in range(periods):
        up = rise if slow is None or slow[0] != n else slow[1]
        t0 = n * PERIOD + 0.1 * PERIOD
        t1 = t0 + 0.5 * PERIOD
        value += np.clip((time - t0) / up, 0, 1) * (time < t1) + np.clip(1 - (time - t1) / fall, 0, 1) * (time >= t1) * (time < (n + 1) * PERIOD)
    return time, high * value


def test_edge_times_of_known_wave():
    time, value = trapezoid(60e-12, 30e-12)
    start, stop = measure.last_window(time, PERIOD, 20)
    rise, fall = measure.edge_times(time, value, 0.3, 1.2, start, stop)
    assert len(rise) == 20 and len(fall) == 20
    assert rise == pytest.approx(np.full(20, 36e-12), rel=0.01)
    assert fall == pytest.approx(np.full(20, 18e-12), rel=0.01)


def test_edge_times_of_inverted_wave_swap():
    time, value = trapezoid(60e-12, 30e-12)
    start, stop = measure.last_window(time, PERIOD, 20)
    rise, fall = measure.edge_times(time, 1.5 - value, 0.3, 1.2, start, stop)
    assert rise.max() == pytest.approx(18e-12, rel=0.01)
    assert fall.max() == pytest.approx(36e-12, rel=0.01)


@pytest.mark.parametrize("where", [22, 37])
def test_chain_takes_the_slowest_edge_in_either_place(tmp_path, where):
    time, out = trapezoid(40e-12, 30e-12, high=1.6, slow=(where, 90e-12))
    columns = {"v(out_p)": out, "v(out_n)": 1.6 - out, "v(vx)": np.full_like(time, 1.6),
               "v(vdd)": np.full_like(time, 3.3), "i(vsup)": np.full_like(time, -4e-3), "ipass": np.full_like(time, 1e-3)}
    write(tmp_path / "chain.dat", time, **columns)
    named = {}
    for name, value in measure.chain(tmp_path, 20):
        named.setdefault(name, []).append(value)
    # out_p rises slowly once, out_n is its mirror and falls slowly once
    assert named["rise_ps"] == pytest.approx([54, 18], rel=0.01)
    assert named["fall_ps"] == pytest.approx([18, 54], rel=0.01)


def test_edge_times_without_edges_fail():
    time = np.linspace(0, 40 * PERIOD, 4001)
    start, stop = measure.last_window(time, PERIOD, 20)
    with pytest.raises(measure.MeasureError):
        measure.edge_times(time, np.full_like(time, 1.2), 0.3, 1.2, start, stop)
    small = 0.75 + 0.2 * np.sin(2 * np.pi * time / PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.edge_times(time, small, 0.3, 1.2, start, stop)


def test_edge_levels_out_of_order_fail():
    time, value = trapezoid(60e-12, 30e-12)
    with pytest.raises(measure.MeasureError):
        measure.edge_times(time, value, 1.2, 0.3, *measure.last_window(time, PERIOD, 20))


# errors keep their size whatever their sign

def test_error_is_a_size():
    assert measure.error_pct(1.38, 1.5) == pytest.approx(8.0)
    assert measure.error_pct(1.62, 1.5) == pytest.approx(8.0)
    assert measure.error_pct(1.5, 1.5) == 0


def test_mean_of_known_wave():
    time, value = square(0.25, high=2.0)
    start, stop = measure.last_window(time, PERIOD, 20)
    assert measure.mean(time, value, start, stop) == pytest.approx(0.5, rel=2e-3)


def test_window_outside_the_run_fails():
    time = np.linspace(0, 10 * PERIOD, 1001)
    with pytest.raises(measure.MeasureError):
        measure.last_window(time, PERIOD, 20)
    with pytest.raises(measure.MeasureError):
        measure.mean(time, time, -1e-9, 1e-9)


# loop gain

def two_pole(frequency, gain, first, second):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_loop_of_known_two_pole_response():
    frequency = np.logspace(2, 9, 1401)
    t = two_pole(frequency, 1000, 2e3, 5e6)
    gain, ugf, pm = measure.loop_figures(frequency, t.real, t.imag)
    # The unity-gain frequency and margin of this response, solved in closed form.
    w = np.logspace(5, 8, 200001)
    magnitude = np.abs(two_pole(w, 1000, 2e3, 5e6))
    expected = w[np.argmin(abs(magnitude - 1))]
    assert gain == pytest.approx(20 * np.log10(abs(t[0])), abs=1e-6)
    assert gain == pytest.approx(60, abs=0.02)
    assert ugf == pytest.approx(expected, rel=2e-3)
    assert pm == pytest.approx(180 - np.degrees(np.arctan(expected / 2e3) + np.arctan(expected / 5e6)), abs=0.1)


def test_positive_feedback_is_refused():
    frequency = np.logspace(2, 9, 701)
    t = -two_pole(frequency, 1000, 2e3, 5e6)
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(frequency, t.real, t.imag)


def test_loop_that_never_falls_below_unity_fails():
    frequency = np.logspace(2, 4, 101)
    t = two_pole(frequency, 1000, 1e6, 1e7)
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(frequency, t.real, t.imag)


# whole benches from written tables

def test_chain_figures(tmp_path):
    time, out = square(0.48, high=1.6, periods=60)
    vx = np.full_like(time, 1.6)
    vx[time < 5e-9] = 1.7
    vx[(time > 6e-9) & (time < 7e-9)] = 1.45
    write(tmp_path / "chain.dat", time, **{"v(out_p)": out, "v(out_n)": 1.6 - out, "v(vx)": vx,
                                          "v(vdd)": np.full_like(time, 3.3), "i(vsup)": np.full_like(time, -4e-3),
                                          "ipass": np.full_like(time, 1e-3)})
    figures = measure.chain(tmp_path, 20)
    named = {}
    for name, value in figures:
        named.setdefault(name, []).append(value)
    assert named["vx_v"][0] == pytest.approx(1.6, rel=1e-6)
    assert named["vx_err_pct"][0] == pytest.approx(100 * (1 - 1.6 / 1.65), rel=1e-4)
    assert named["vx_overshoot_mv"][0] == pytest.approx(100, abs=0.01)
    assert named["vx_sag_mv"][0] == pytest.approx(150, abs=0.01)
    assert named["idd_ma"][0] == pytest.approx(4.0)
    assert named["ipass_ma"][0] == pytest.approx(1.0)
    assert named["duty_pct"] == pytest.approx([48, 52], abs=0.2)
    assert named["cycles"] == [20, 20]
    assert named["swing_pct"] == pytest.approx([100, 100], abs=0.1)
    # Each edge of square() takes 5 % of a period from 0 to 100 %, so 3 % from 20 to 80 %.
    assert named["rise_ps"] == pytest.approx([0.03e12 * PERIOD] * 2, rel=0.02)
    assert named["fall_ps"] == pytest.approx([0.03e12 * PERIOD] * 2, rel=0.02)


# carrier frequency

def chain_run(path, hz, duty=0.48, high=1.6, periods=40):
    time, out = square(duty, high=high, periods=periods, period=1 / hz)
    write(path / "chain.dat", time, **{"v(out_p)": out, "v(out_n)": high - out, "v(vx)": np.full_like(time, high),
                                       "v(vdd)": np.full_like(time, 3.3), "i(vsup)": np.full_like(time, -4e-3),
                                       "ipass": np.full_like(time, 1e-3)})


def named_figures(figures):
    named = {}
    for name, value in figures:
        named.setdefault(name, []).append(value)
    return named


@pytest.mark.parametrize("hz, periods_at_nominal", [(1.5e9, 15), (2.4e9, 25)])
def test_chain_windows_hold_whole_periods_at_the_run_frequency(tmp_path, hz, periods_at_nominal):
    chain_run(tmp_path, hz, periods=60)
    named = named_figures(measure.chain(tmp_path, 20, hz))
    assert named["cycles"] == [20, 20]
    assert named["duty_pct"] == pytest.approx([48, 52], abs=0.2)
    assert named["rise_ps"] == pytest.approx([0.03e12 / hz] * 2, rel=0.02)
    # 20 periods of the nominal carrier hold a part period more or less of this wave
    counts = named_figures(measure.chain(tmp_path, 20))["cycles"]
    assert all(count in (periods_at_nominal, periods_at_nominal + 1) for count in counts)


@pytest.mark.parametrize("hz", [1.5e9, 2.4e9])
def test_main_takes_the_frequency_of_the_run(tmp_path, hz, capsys):
    chain_run(tmp_path, hz)
    environ = {"SIGNOFF_FREQ": repr(hz)}
    assert measure.main(["chain", "--folder", str(tmp_path)], environ) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("cycles")]
    assert lines == ["cycles = 20", "cycles = 20"]


def test_run_frequency_defaults_to_the_carrier_deck(tmp_path):
    assert measure.run_frequency({}) == pytest.approx(1.9e9)
    assert measure.CARRIER_HZ == pytest.approx(1.9e9)
    deck = tmp_path / "carrier.spice"
    deck.write_text("* carrier\n.param emf=0.9 freq=2.4e9\n")
    assert measure.run_frequency({}, deck) == pytest.approx(2.4e9)
    assert measure.run_frequency({"SIGNOFF_FREQ": "1.5e9"}, deck) == pytest.approx(1.5e9)


@pytest.mark.parametrize("text", ["1.5GHz", "", "0", "-1.9e9", "nan"])
def test_garbled_run_frequency_fails(tmp_path, text, capsys):
    with pytest.raises(measure.MeasureError):
        measure.run_frequency({"SIGNOFF_FREQ": text})
    chain_run(tmp_path, 1.9e9)
    assert measure.main(["chain", "--folder", str(tmp_path)], {"SIGNOFF_FREQ": text}) == 1


def test_carrier_deck_without_a_frequency_fails(tmp_path):
    deck = tmp_path / "carrier.spice"
    deck.write_text("* carrier\n.param emf=0.9\n")
    with pytest.raises(measure.MeasureError):
        measure.run_frequency({}, deck)
    with pytest.raises(measure.MeasureError):
        measure.run_frequency({}, tmp_path / "missing.spice")


def test_carrier_means_span_whole_periods_of_the_run_frequency():
    hz = 2.4e9
    time = np.linspace(0, 60 / hz, 2401)
    value = 1.0 + 0.5 * np.sin(2 * np.pi * hz * time)
    assert measure.carrier_means(time, value, 0.0, time[-1], 20, hz) == pytest.approx(1.0, abs=1e-4)
    assert np.ptp(measure.carrier_means(time, value, 0.0, time[-1], 20)) > 1e-3


# carrier level

def level_log(path, peak=1.93):
    (path / "run.log").write_text(f"peak drv1.n.gs 1.71\npeak drv1.p.sg {peak}\nwell drv1.pwell -0.3\n")


def test_level_of_a_working_chain(tmp_path):
    chain_run(tmp_path, 1.9e9)
    level_log(tmp_path)
    figures, where = measure.level(tmp_path, 20)
    named = named_figures(figures)
    assert named["cycles"] == [20, 20]
    assert named["duty_pct"] == pytest.approx([48, 52], abs=0.2)
    assert named["swing_pct"] == pytest.approx([100, 100], abs=0.1)
    assert named["idd_ma"] == pytest.approx([4.0])
    assert named["vpeak"] == [1.93]
    assert "drv1.p.sg" in where


@pytest.mark.parametrize("centre, duty_found", [(0.8, True), (1.2, False)])
def test_level_with_a_small_swing_prints_no_edges(tmp_path, centre, duty_found):
    time = np.linspace(0, 40 * PERIOD, 4001)
    out = centre + 0.2 * np.sin(2 * np.pi * time / PERIOD)
    write(tmp_path / "chain.dat", time, **{"v(out_p)": out, "v(out_n)": out, "v(vx)": np.full_like(time, 1.6),
                                           "v(vdd)": np.full_like(time, 3.3), "i(vsup)": np.full_like(time, -2e-3)})
    level_log(tmp_path)
    named = named_figures(measure.level(tmp_path, 20)[0])
    assert named["swing_pct"] == pytest.approx([25, 25], abs=0.1)
    assert named["cycles"] == [0, 0]
    assert ("duty_pct" in named) == duty_found
    assert "rise_ps" not in named and "fall_ps" not in named


def test_chain_without_edges_fails_where_level_prints_the_swing(tmp_path):
    time = np.linspace(0, 60 * PERIOD, 6001)
    out = 0.8 + 0.2 * np.sin(2 * np.pi * time / PERIOD)
    write(tmp_path / "chain.dat", time, **{"v(out_p)": out, "v(out_n)": out, "v(vx)": np.full_like(time, 1.6),
                                           "v(vdd)": np.full_like(time, 3.3), "i(vsup)": np.full_like(time, -2e-3),
                                           "ipass": np.full_like(time, 1e-3)})
    level_log(tmp_path)
    with pytest.raises(measure.MeasureError):
        measure.chain(tmp_path, 20)
    assert measure.main(["chain", "--folder", str(tmp_path)], {}) == 1
    assert measure.main(["level", "--folder", str(tmp_path)], {}) == 0


def test_level_without_its_table_or_peaks_fails(tmp_path):
    level_log(tmp_path)
    assert measure.main(["level", "--folder", str(tmp_path)], {}) == 1
    chain_run(tmp_path, 1.9e9)
    (tmp_path / "run.log").write_text("no peaks here\n")
    assert measure.main(["level", "--folder", str(tmp_path)], {}) == 1


def ratio_run(path, supply, reference_supply, reference_vx):
    """A ratio table of steady branch currents with a carrier-rate ripple that averages out."""
    time = np.linspace(0, 40 * PERIOD, 4001)
    ripple = 2e-3 * np.sin(2 * np.pi * time / PERIOD)
    write(path / "ratio.dat", time, **{"i(vsup)": supply + ripple, "i(vsup_ref)": reference_supply + ripple,
                                       "i(vvx_ref)": reference_vx - ripple})


def test_ratio_of_a_known_reference(tmp_path):
    # The reference's supply delivers I1 = 2.96 mA and its vx source the other 2.73 mA of I2 = 5.69 mA.
    ratio_run(tmp_path, -5.72e-3, -2.96e-3, -2.73e-3)
    named = dict(measure.ratio(tmp_path, 20))
    assert named["idd_ma"] == pytest.approx(5.72, rel=1e-6)
    assert named["i1_ref_ma"] == pytest.approx(2.96, rel=1e-6)
    assert named["i2_ref_ma"] == pytest.approx(5.69, rel=1e-6)
    assert named["iref_ma"] == pytest.approx(8.65, rel=1e-6)
    assert named["ratio_pct"] == pytest.approx(100 * 5.72 / 8.65, rel=1e-6)


def test_ratio_with_a_sinking_vx_source(tmp_path):
    # Stage 1 draws 4 mA, the vx source takes 1 mA of it back, so stage 2 draws 3 mA.
    ratio_run(tmp_path, -5.6e-3, -4e-3, 1e-3)
    named = dict(measure.ratio(tmp_path, 20))
    assert named["i2_ref_ma"] == pytest.approx(3.0, rel=1e-6)
    assert named["iref_ma"] == pytest.approx(7.0, rel=1e-6)
    assert named["ratio_pct"] == pytest.approx(80.0, rel=1e-6)
    assert named["margin_ma"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("supply, margin", [(-5.72e-3, 0.8 * 8.65 - 5.72), (-7.5e-3, 0.8 * 8.65 - 7.5)])
def test_ratio_margin_is_headroom_to_80_percent(tmp_path, supply, margin):
    ratio_run(tmp_path, supply, -2.96e-3, -2.73e-3)
    assert dict(measure.ratio(tmp_path, 20))["margin_ma"] == pytest.approx(margin, rel=1e-6)


@pytest.mark.parametrize("reference_supply, reference_vx", [(0.0, 0.0), (-3e-3, 3e-3), (3e-3, -6e-3)])
def test_ratio_with_a_dead_reference_stage_fails(tmp_path, reference_supply, reference_vx):
    ratio_run(tmp_path, -5.72e-3, reference_supply, reference_vx)
    with pytest.raises(measure.MeasureError):
        measure.ratio(tmp_path, 20)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_peak_takes_the_largest_in_either_order(tmp_path, order):
    values = {"a": 1.71, "b": 1.93}
    (tmp_path / "run.log").write_text("Note: x\n" + "".join(f"peak drv1.{name}.gs {values[name]}\n" for name in order)
                                      + "well drv1.pwell -0.4\n")
    figures, where = measure.peak(tmp_path)
    assert figures == [("vpeak", 1.93), ("vwell", -0.4)]
    assert "drv1.b.gs" in where


def test_settle_of_known_exponential():
    time = np.linspace(0, 30e-6, 30001)
    tau = 0.5e-6
    vx = 1.8 - 0.3 * np.exp(-np.clip(time - 2e-6, 0, None) / tau)
    expected = 100 * 0.3 * np.exp(-4) / 1.8
    assert measure.settle(time, vx, 2e-6, 2e-6, 12e-6) == pytest.approx(expected, rel=1e-3)
    assert measure.settle(time, 3.3 - vx, 2e-6, 2e-6, 12e-6) == pytest.approx(100 * 0.3 * np.exp(-4) / 1.5, rel=1e-3)


@pytest.mark.parametrize("swap", [False, True])
def test_step_reports_the_larger_direction(tmp_path, swap):
    time = np.linspace(0, 30e-6, 30001)
    slow, fast = 1.0e-6, 0.3e-6
    up_tau, down_tau = (fast, slow) if swap else (slow, fast)
    vx = np.where(time < 15e-6, 1.8 - 0.3 * np.exp(-np.clip(time - 2e-6, 0, None) / up_tau),
                  1.5 + 0.3 * np.exp(-(time - 15e-6) / down_tau))
    vx[time < 2e-6] = 1.5
    write(tmp_path / "step.dat", time, **{"v(vx)": vx})
    named = dict(measure.step(tmp_path, 2e-6, 15e-6))
    assert named["settle_err_pct"] == max(named["settle_up_pct"], named["settle_down_pct"])
    assert named["settle_err_pct"] > 1.0
    assert (named["settle_up_pct"] > named["settle_down_pct"]) != swap


def surge_run(tmp_path, settle):
    """A surge table whose Vx recovers as exp(-t/settle) from the start, then steps up at 1 us and down at 3 us."""
    time = np.linspace(0, 4.5e-6, 45001)
    vx = 1.5 - 0.2 * np.exp(-time / settle)
    vx = vx + 0.3 * np.clip((time - 1e-6) / 1e-6, 0, 1) - 0.3 * np.clip((time - 3e-6) / 1e-6, 0, 1)
    write(tmp_path / "surge.dat", time, **{"v(vx)": vx})
    (tmp_path / "run.log").write_text("peak drv2.p.sd 1.81\npeak drv1.n.ds 1.77\nwell drv1.pwell -1.5\n")
    return time


def test_surge_drift_of_known_recovery(tmp_path):
    surge_run(tmp_path, 300e-9)
    figures, where = measure.surge(tmp_path, [1e-6, 3e-6], 20)
    named = dict(figures)
    assert named["vpeak"] == 1.81 and "drv2.p.sd" in where
    # The 20-period means lie 200 ns apart, near 0.79 and 0.99 us.
    span = 20 * PERIOD
    for name, edge in (("up", 1e-6), ("down", 3e-6)):
        expected = 200 * (np.exp(-(edge - 0.2e-6 - span / 2) / 300e-9) - np.exp(-(edge - span / 2) / 300e-9))
        assert named[f"vx_drift_{name}_mv"] == pytest.approx(expected, rel=0.01)
    assert named["vx_drift_up_mv"] > 0


def test_surge_drift_grows_with_a_slower_recovery(tmp_path):
    surge_run(tmp_path, 100e-9)
    fast = dict(measure.surge(tmp_path, [1e-6, 3e-6], 20)[0])["vx_drift_up_mv"]
    surge_run(tmp_path, 500e-9)
    slow = dict(measure.surge(tmp_path, [1e-6, 3e-6], 20)[0])["vx_drift_up_mv"]
    assert slow > 10 * fast


def test_surge_needs_both_edges_inside_the_run(tmp_path):
    surge_run(tmp_path, 300e-9)
    with pytest.raises(ValueError):
        measure.surge(tmp_path, [1e-6], 20)
    with pytest.raises(measure.MeasureError):
        measure.surge(tmp_path, [1e-6, 6e-6], 20)
    with pytest.raises(measure.MeasureError):
        measure.surge(tmp_path, [0.1e-6, 3e-6], 20)
    assert measure.main(["surge", "--folder", str(tmp_path)]) == 1
    (tmp_path / "surge.dat").unlink()
    assert measure.main(["surge", "--folder", str(tmp_path), "--at", "1e-6", "3e-6"]) == 1


# missing and garbled inputs

def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.chain(tmp_path, 20)
    assert measure.main(["chain", "--folder", str(tmp_path)]) == 1


def test_garbled_table_fails(tmp_path):
    (tmp_path / "ratio.dat").write_text(" time i(vsup) i(vsup_ref) i(vvx_ref)\n 0 -1 -2 -3\n 1e-9 oops -2 -3\n")
    with pytest.raises(measure.MeasureError):
        measure.ratio(tmp_path, 20)


def test_missing_column_fails(tmp_path):
    time = np.linspace(0, 40 * PERIOD, 401)
    write(tmp_path / "ratio.dat", time, **{"i(vsup)": np.full_like(time, -4e-3), "i(vrail)": np.full_like(time, -6e-3)})
    with pytest.raises(measure.MeasureError):
        measure.ratio(tmp_path, 20)


def test_short_row_fails(tmp_path):
    (tmp_path / "step.dat").write_text(" time v(vx)\n 0 1.5\n 1e-6\n 2e-6 1.6\n")
    with pytest.raises(measure.MeasureError):
        measure.step(tmp_path, 0, 1e-6)


def test_log_without_peaks_fails(tmp_path):
    (tmp_path / "run.log").write_text("vpeak = 1.2\n")
    with pytest.raises(measure.MeasureError):
        measure.peak(tmp_path)
    (tmp_path / "run.log").write_text("peak drv1.x 1.2 extra\n")
    with pytest.raises(measure.MeasureError):
        measure.peak(tmp_path)


def test_settle_window_outside_the_run_fails():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.settle(time, np.ones_like(time), 2e-6, 2e-6, 12e-6)


def test_startup_error_of_a_low_vx(tmp_path):
    time = np.linspace(0, 16e-6, 1601)
    vdd = np.clip(time / 10e-6, 0, 1) * 3.0
    write(tmp_path / "startup.dat", time, **{"v(vx)": 0.46 * vdd, "v(vdd)": vdd})
    (tmp_path / "run.log").write_text("peak drv2.p.ds 1.6\nwell drv1.pwell 0.1\n")
    named = dict(measure.startup(tmp_path, 15e-6)[0])
    assert named["vx_err_pct"] == pytest.approx(8.0)
    assert named["vpeak"] == 1.6


def test_enable_off_current(tmp_path):
    enable_run(tmp_path, [])
    (tmp_path / "run.log").write_text("peak drv1.p.gs 1.7\nwell drv1.pwell 0.05\noff supply 2.5e-10\n")
    named = dict(measure.enable(tmp_path, 20)[0])
    assert named["ioff_ua"] == pytest.approx(2.5e-4)
    assert named["vpeak"] == 1.7


def test_enable_without_off_current_fails(tmp_path):
    enable_run(tmp_path, [])
    (tmp_path / "run.log").write_text("peak drv1.p.gs 1.7\nwell drv1.pwell 0.05\n")
    with pytest.raises(measure.MeasureError):
        measure.enable(tmp_path, 20)


# free stack point

def test_csc_ratio_of_a_known_stack(tmp_path):
    time = np.linspace(0, 60 * PERIOD, 6001)
    ripple = 0.05 * np.sin(2 * np.pi * time / PERIOD)
    write(tmp_path / "csc.dat", time, **{"v(vx)": 0.972 + ripple, "v(vdd)": np.full_like(time, 2.7)})
    figures = dict(measure.csc(tmp_path, 20))
    assert figures["vx_ratio_pct"] == pytest.approx(36.0, abs=0.01)
    assert figures["vx_drift_mv"] == pytest.approx(0, abs=0.01)


def test_csc_ratio_is_vx_over_the_supply_not_the_reverse(tmp_path):
    time = np.linspace(0, 60 * PERIOD, 6001)
    write(tmp_path / "csc.dat", time, **{"v(vx)": np.full_like(time, 2.7), "v(vdd)": np.full_like(time, 0.972)})
    assert dict(measure.csc(tmp_path, 20))["vx_ratio_pct"] == pytest.approx(277.8, abs=0.1)


def test_csc_drift_has_the_sign_of_the_movement(tmp_path):
    time = np.linspace(0, 60 * PERIOD, 6001)
    rising = 0.9 + 1e-3 * time / (20 * PERIOD)
    write(tmp_path / "csc.dat", time, **{"v(vx)": rising, "v(vdd)": np.full_like(time, 2.7)})
    assert dict(measure.csc(tmp_path, 20))["vx_drift_mv"] == pytest.approx(1.0, abs=0.01)


def test_csc_without_a_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.csc(tmp_path, 20)


def test_csc_with_a_garbled_table_fails(tmp_path):
    (tmp_path / "csc.dat").write_text(" time v(vx) v(vdd)\n 0 0.9 2.7\n 1e-10 0.9 nonsense\n")
    with pytest.raises(measure.MeasureError):
        measure.csc(tmp_path, 20)


# idle current

def idle_run(path, before, last, run=6e-6):
    """An idle table whose supply delivers `before` amperes up to 1 us ahead of the end and `last` after."""
    time = np.linspace(0, run, 601)
    current = np.where(time < run - 1e-6, before, last)
    write(path / "idle.dat", time, **{"i(vsup)": -current})


def test_idle_current_of_a_settled_run(tmp_path):
    idle_run(tmp_path, 2.42e-3, 2.42e-3)
    figures = dict(measure.idle(tmp_path))
    assert figures["idd_ma"] == pytest.approx(2.42)
    assert figures["idd_drift_ua"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("before, last", [(1.21e-3, 2.42e-3), (2.42e-3, 1.21e-3)])
def test_idle_takes_the_last_microsecond_and_signs_the_drift(tmp_path, before, last):
    # The step ramps over the last 10 ns sample of the earlier window, which takes half of it.
    idle_run(tmp_path, before, last)
    figures = dict(measure.idle(tmp_path))
    assert figures["idd_ma"] == pytest.approx(1e3 * last)
    assert figures["idd_drift_ua"] == pytest.approx(1e6 * (last - before) * 0.995, rel=1e-6)


def test_idle_with_a_sinking_supply_fails(tmp_path):
    idle_run(tmp_path, -2.42e-3, -2.42e-3)
    with pytest.raises(measure.MeasureError):
        measure.idle(tmp_path)


def test_idle_shorter_than_two_windows_fails(tmp_path):
    idle_run(tmp_path, 2.42e-3, 2.42e-3, run=1.5e-6)
    with pytest.raises(measure.MeasureError):
        measure.idle(tmp_path)


def test_idle_without_its_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.idle(tmp_path)
    assert measure.main(["idle", "--folder", str(tmp_path)]) == 1


def test_idle_with_a_garbled_table_fails(tmp_path):
    (tmp_path / "idle.dat").write_text(" time i(vsup)\n 0 -2.4e-3\n 3e-6 -2.4e-3\n 6e-6 mA\n")
    with pytest.raises(measure.MeasureError):
        measure.idle(tmp_path)


def test_idle_without_the_supply_column_fails(tmp_path):
    time = np.linspace(0, 6e-6, 601)
    write(tmp_path / "idle.dat", time, **{"i(vrail)": np.full_like(time, -2.4e-3)})
    with pytest.raises(measure.MeasureError):
        measure.idle(tmp_path)


# running means over whole carrier periods

def test_integral_between_samples_is_exact_for_straight_segments():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    value = np.array([0.0, 2.0, 2.0, 6.0])
    at = np.array([0.5, 2.0, 3.5, 4.0])
    assert measure.integral_at(time, value, at) == pytest.approx([0.25, 3.0, 5.0 + 0.5 * 3.0, 9.0])


def test_running_mean_of_a_ramp_is_its_middle():
    time = np.linspace(0, 60 * PERIOD, 1201)
    ripple = 0.3 * np.sin(2 * np.pi * time / PERIOD)
    ends, means = measure.running_mean(time, 2.0 + time / PERIOD + ripple, 0.0, time[-1], 20 * PERIOD, PERIOD / 8)
    assert ends[0] == pytest.approx(20 * PERIOD) and ends[-1] == pytest.approx(60 * PERIOD)
    assert len(ends) == 321
    assert means == pytest.approx(2.0 + ends / PERIOD - 10, abs=1e-9)


def test_run_shorter_than_the_window_fails():
    time = np.linspace(0, 19.9 * PERIOD, 400)
    with pytest.raises(measure.MeasureError):
        measure.carrier_means(time, np.ones_like(time), 0.0, time[-1], 20)
    with pytest.raises(measure.MeasureError):
        measure.carrier_means(time, np.ones_like(time), 0.0, 2 * time[-1], 1)


# Vx and the pass current under keying

def plateaus(time, base, steps):
    """base plus each (first period, last period, offset) of steps, with a carrier-rate ripple that averages out."""
    value = base + 0.25 * np.sin(2 * np.pi * time / PERIOD)
    for first, last, offset in steps:
        value = value + offset * ((time >= first * PERIOD) & (time < last * PERIOD))
    return value


def stress_run(path, vx_steps, ipass_steps=(), vdd=3.0, periods=140, points=40):
    time = np.linspace(0, periods * PERIOD, periods * points + 1)
    supply = np.full_like(time, vdd) if np.isscalar(vdd) else vdd(time)
    write(path / "stress.dat", time, **{"v(vx)": plateaus(time, supply / 2, vx_steps),
                                        "v(vdd)": supply, "ipass": plateaus(time, 1e-3, ipass_steps)})
    (path / "run.log").write_text("peak drv1.n.ds 1.62\npeak drv2.p.sd 1.88\nwell drv1.pwell -0.2\n")
    return time


@pytest.mark.parametrize("rise, sag, high_first", [
    (0.15, 0.06, True), (0.15, 0.06, False), (0.06, 0.15, True), (0.06, 0.15, False)])
def test_stress_vx_range_of_known_excursions(tmp_path, rise, sag, high_first):
    # Each excursion lasts 30 periods, so a whole 20-period window lies inside it.
    up, down = ((20, 50), (80, 110)) if high_first else ((80, 110), (20, 50))
    stress_run(tmp_path, [(*up, rise), (*down, -sag)])
    figures, where = measure.stress(tmp_path, 20)
    named = dict(figures)
    assert named["vx_high_pct"] == pytest.approx(100 * rise / 1.5, rel=1e-6)
    assert named["vx_low_pct"] == pytest.approx(100 * sag / 1.5, rel=1e-6)
    assert named["vx_range_pct"] == pytest.approx(100 * max(rise, sag) / 1.5, rel=1e-6)
    assert named["vpeak"] == 1.88 and "drv2.p.sd" in where


def test_stress_vx_range_of_a_short_spike_is_diluted(tmp_path):
    # 5 periods 0.3 V high show in a 20-period mean as a quarter of that.
    stress_run(tmp_path, [(60, 65, 0.3)])
    named = dict(measure.stress(tmp_path, 20)[0])
    assert named["vx_high_pct"] == pytest.approx(100 * 0.075 / 1.5, rel=1e-6)
    assert named["vx_low_pct"] == pytest.approx(0, abs=1e-9)


def test_stress_vx_range_follows_the_supply_of_the_same_window(tmp_path):
    # Vx tracks a supply that steps from 3.0 to 3.6 V, so it never leaves Vdd/2.
    stress_run(tmp_path, [], vdd=lambda time: np.where(time < 70 * PERIOD, 3.0, 3.6))
    named = dict(measure.stress(tmp_path, 20)[0])
    assert named["vx_range_pct"] == pytest.approx(0, abs=1e-9)


def test_stress_least_pass_current(tmp_path):
    # A 30-period drop to 0.2 mA, and a 10-period drop to nothing, which halves a 20-period mean.
    stress_run(tmp_path, [], ipass_steps=[(20, 50, -0.8e-3), (90, 100, -1e-3)])
    assert dict(measure.stress(tmp_path, 20)[0])["ipass_min_ma"] == pytest.approx(0.2, rel=1e-6)
    stress_run(tmp_path, [], ipass_steps=[(90, 100, -1e-3)])
    assert dict(measure.stress(tmp_path, 20)[0])["ipass_min_ma"] == pytest.approx(0.5, rel=1e-6)


def test_stress_without_its_table_fails(tmp_path):
    (tmp_path / "run.log").write_text("peak drv1.n.ds 1.62\nwell drv1.pwell -0.2\n")
    with pytest.raises(measure.MeasureError):
        measure.stress(tmp_path, 20)
    assert measure.main(["stress", "--folder", str(tmp_path)]) == 1
    assert measure.main(["peak", "--folder", str(tmp_path)]) == 0


def test_stress_without_the_pass_current_fails(tmp_path):
    time = stress_run(tmp_path, [])
    write(tmp_path / "stress.dat", time, **{"v(vx)": np.full_like(time, 1.5), "v(vdd)": np.full_like(time, 3.0)})
    with pytest.raises(measure.MeasureError):
        measure.stress(tmp_path, 20)


def test_stress_with_a_garbled_table_fails(tmp_path):
    stress_run(tmp_path, [])
    (tmp_path / "stress.dat").write_text(" time v(vx) v(vdd) ipass\n 0 1.5 3.0 1e-3\n 1e-10 1.5 3.0 nan?\n")
    with pytest.raises(measure.MeasureError):
        measure.stress(tmp_path, 20)


def test_stress_shorter_than_20_periods_fails(tmp_path):
    stress_run(tmp_path, [], periods=19)
    with pytest.raises(measure.MeasureError):
        measure.stress(tmp_path, 20)
    assert measure.main(["stress", "--folder", str(tmp_path)]) == 1


# Vx while the stack is enabled

def enable_run(path, vx_steps, en_rise=10, closing=60, en_fall=170, periods=200, points=20):
    """An enable table in carrier periods: hdr ramps down from vdd and is 1.5 V below it at `closing`.

    Vx sits 30 % low before the header closes and 30 % high after en falls, which the figure must leave out.
    """
    time = np.linspace(0, periods * PERIOD, periods * points + 1)
    vdd = np.full_like(time, 3.3)
    en = np.where((time >= en_rise * PERIOD) & (time < en_fall * PERIOD), 3.3, 0.0)
    hdr = np.clip(1.8 + 0.05 * (closing - time / PERIOD), 0, 3.3)
    hdr[time >= en_fall * PERIOD] = 3.3
    vx = plateaus(time, 1.65, vx_steps + [(0, closing, -0.495), (en_fall, periods + 1, 0.495)])
    write(path / "enable.dat", time, **{"v(vx)": vx, "v(vdd)": vdd, "v(en)": en, "hdr": hdr})
    (path / "run.log").write_text("off supply 4e-10\npeak drv1.p.gs 1.7\nwell drv1.pwell 0.01\n")


@pytest.mark.parametrize("rise, sag, high_first", [
    (0.099, 0.033, True), (0.099, 0.033, False), (0.033, 0.099, True), (0.033, 0.099, False)])
def test_enable_vx_range_inside_the_regulating_stretch(tmp_path, rise, sag, high_first):
    up, down = ((65, 95), (120, 150)) if high_first else ((120, 150), (65, 95))
    enable_run(tmp_path, [(*up, rise), (*down, -sag)])
    named = dict(measure.enable(tmp_path, 20)[0])
    assert named["vx_high_pct"] == pytest.approx(100 * rise / 1.65, rel=1e-6)
    assert named["vx_low_pct"] == pytest.approx(100 * sag / 1.65, rel=1e-6)
    assert named["vx_range_pct"] == pytest.approx(100 * max(rise, sag) / 1.65, rel=1e-6)
    assert named["ioff_ua"] == pytest.approx(4e-4)


def test_enable_stretch_starts_at_the_header_drive_not_at_half_the_supply():
    # At 3.6 V hdr is 1.5 V below vdd at period 60, six periods before it reaches vdd/2.
    time = np.linspace(0, 200 * PERIOD, 4001)
    vdd = np.full_like(time, 3.6)
    en = np.where(time < 150 * PERIOD, 3.6, 0.0)
    hdr = np.clip(2.1 + 0.05 * (60 - time / PERIOD), 0, 3.6)
    start, stop = measure.regulating(time, vdd, en, hdr)
    assert start == pytest.approx(60 * PERIOD)
    assert stop == pytest.approx(149.975 * PERIOD)


def test_enable_stretch_starts_at_the_last_closing_when_hdr_ripples():
    # hdr crosses the 1.5 V drive at period 60, comes back above it at 70 and closes again at 80.
    time = np.linspace(0, 200 * PERIOD, 4001)
    vdd = np.full_like(time, 3.3)
    en = np.where(time < 150 * PERIOD, 3.3, 0.0)
    periods = time / PERIOD
    hdr = np.where(periods < 70, 1.8 + 0.05 * (60 - periods), 1.8 + 0.05 * (80 - periods))
    hdr = np.clip(hdr, 0, 3.3)
    start, _ = measure.regulating(time, vdd, en, hdr)
    assert start == pytest.approx(80 * PERIOD)


def test_enable_without_the_header_closing_fails(tmp_path):
    enable_run(tmp_path, [], closing=190)
    with pytest.raises(measure.MeasureError):
        measure.enable(tmp_path, 20)
    assert measure.main(["enable", "--folder", str(tmp_path)]) == 1


def test_enable_without_en_falling_fails(tmp_path):
    enable_run(tmp_path, [], en_fall=250)
    with pytest.raises(measure.MeasureError):
        measure.enable(tmp_path, 20)


def test_enable_with_a_header_closed_before_en_rises_fails(tmp_path):
    enable_run(tmp_path, [], en_rise=80)
    with pytest.raises(measure.MeasureError):
        measure.enable(tmp_path, 20)


def test_enable_stretch_shorter_than_20_periods_fails(tmp_path):
    enable_run(tmp_path, [], closing=155)
    with pytest.raises(measure.MeasureError):
        measure.enable(tmp_path, 20)


def test_enable_without_hdr_fails(tmp_path):
    enable_run(tmp_path, [])
    (tmp_path / "enable.dat").write_text(" time v(vx) v(vdd) v(en)\n 0 1.6 3.3 0\n 1e-9 1.6 3.3 3.3\n")
    with pytest.raises(measure.MeasureError):
        measure.enable(tmp_path, 20)
    (tmp_path / "enable.dat").unlink()
    with pytest.raises(measure.MeasureError):
        measure.enable(tmp_path, 20)


# load step with the carrier running

def loadstep_run(path, dip=15e-3, rise=9e-3, tau=100e-9, offset=0.5e-3, bump=None, hz=1.9e9):
    """Vx with a carrier-rate ripple, stepping down by dip at 1 us and up by rise at 2 us, each recovering with tau.

    The load leaves a standing offset below 1.65 V. bump, if given, is (start, stop, size) of a plateau added
    after the dip, which shows as an overshoot.
    """
    time = np.linspace(0, 3e-6, 3 * 1900 * 40 + 1)
    vx = 1.65 + 0.2 * np.sin(2 * np.pi * hz * time)
    on, off = time >= 1e-6, time >= 2e-6
    vx -= offset * (on & ~off)
    vx -= dip * np.exp(-np.clip(time - 1e-6, 0, None) / tau) * (on & ~off)
    vx += rise * np.exp(-np.clip(time - 2e-6, 0, None) / tau) * off
    if bump:
        vx += bump[2] * ((time >= bump[0]) & (time < bump[1]))
    write(path / "loadstep.dat", time, **{"v(vx)": vx})
    return time, vx


@pytest.mark.parametrize("dip, rise", [(15e-3, 9e-3), (9e-3, 15e-3)])
def test_loadstep_of_known_recoveries(tmp_path, dip, rise):
    loadstep_run(tmp_path, dip=dip, rise=rise)
    named = dict(measure.loadstep(tmp_path, [1e-6, 2e-6], 20))
    span = 20 / 1.9e9
    # the 20-period mean of an exponential recovery, at the end of its first whole window
    mean_dip = dip * 100e-9 / span * (1 - np.exp(-span / 100e-9))
    assert named["dip_mv"] == pytest.approx(1e3 * (mean_dip + 0.5e-3), rel=0.02)
    assert named["rise_mv"] == pytest.approx(1e3 * (rise * 100e-9 / span * (1 - np.exp(-span / 100e-9)) + 0.5e-3), rel=0.02)
    # within 1 mV of the settled value once the exponential is below 1 mV, a window later
    assert named["dip_settle_ns"] == pytest.approx(100 * np.log(1e3 * dip) + 1e9 * span, rel=0.05)
    assert named["rise_settle_ns"] == pytest.approx(100 * np.log(1e3 * rise) + 1e9 * span, rel=0.05)
    assert named["dip_overshoot_mv"] == pytest.approx(0, abs=0.01)
    assert named["rise_overshoot_mv"] == pytest.approx(0, abs=0.01)
    assert named["load_offset_mv"] == pytest.approx(-0.5, abs=0.03)


def test_loadstep_overshoot_of_a_known_bump(tmp_path):
    loadstep_run(tmp_path, bump=(1.5e-6, 1.6e-6, 3e-3))
    named = dict(measure.loadstep(tmp_path, [1e-6, 2e-6], 20))
    assert named["dip_overshoot_mv"] == pytest.approx(3.0, abs=0.05)
    assert named["dip_settle_ns"] == pytest.approx(600 + 1e9 * 20 / 1.9e9, rel=0.02)
    assert named["rise_overshoot_mv"] == pytest.approx(0, abs=0.01)


def test_loadstep_that_rises_under_load_has_no_dip(tmp_path):
    loadstep_run(tmp_path, dip=-15e-3, offset=0)
    named = dict(measure.loadstep(tmp_path, [1e-6, 2e-6], 20))
    assert named["dip_mv"] < 0.5
    assert named["rise_mv"] == pytest.approx(1e3 * 9e-3 * 100 / 10.526 * (1 - np.exp(-0.10526)), rel=0.02)


def test_loadstep_follows_the_run_frequency(tmp_path):
    loadstep_run(tmp_path, hz=1.5e9)
    assert dict(measure.loadstep(tmp_path, [1e-6, 2e-6], 20, 1.5e9))["dip_settle_ns"] < 300
    # 20 periods of 1.9 GHz hold a part period of the 1.5 GHz ripple, which never settles to 1 mV
    assert dict(measure.loadstep(tmp_path, [1e-6, 2e-6], 20))["dip_settle_ns"] > 900


def test_loadstep_without_edges_or_table_fails(tmp_path):
    assert measure.main(["loadstep", "--folder", str(tmp_path), "--at", "1e-6", "2e-6"], {}) == 1
    loadstep_run(tmp_path)
    assert measure.main(["loadstep", "--folder", str(tmp_path), "--at", "1e-6", "2e-6"], {}) == 0
    assert measure.main(["loadstep", "--folder", str(tmp_path), "--at", "1e-6"], {}) == 1
    assert measure.main(["loadstep", "--folder", str(tmp_path), "--at", "2e-6", "1e-6"], {}) == 1
    assert measure.main(["loadstep", "--folder", str(tmp_path), "--at", "1e-6", "3.5e-6"], {}) == 1
    with pytest.raises(measure.MeasureError):
        measure.loadstep(tmp_path, [1e-9, 2e-6], 20)
