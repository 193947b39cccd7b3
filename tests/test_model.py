"""The stack model against cases worked by hand.

The closed forms follow "A Current-Shared Cascade Structure With an Auxiliary Power Regulator for
Switching Mode RF Power Amplifiers", Section III-B eq. (4) and Section V eqs. (5) to (11).
"""

import csv
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import eldstack  # noqa: E402

CASES = Path(__file__).parent / "cases" / "model"
VDD = 3.3
R_SEC = 290.0


@pytest.fixture
def parameters():
    return eldstack.read_parameters(CASES / "parameters.txt")


# free stack point, eq. (4)

def test_equal_stages_sit_at_half_supply_without_apr_current():
    assert eldstack.free_vx(VDD, R_SEC, R_SEC) == pytest.approx(1.65)
    assert eldstack.regulated_vx(VDD, R_SEC, R_SEC, math.inf) == pytest.approx(1.65)
    assert eldstack.apr_current(VDD, 1.65, R_SEC, R_SEC) == pytest.approx(0, abs=1e-15)
    assert eldstack.apr_power(VDD, 1.65, R_SEC, R_SEC) == pytest.approx(0, abs=1e-15)


@pytest.mark.parametrize("n, vx", [(2, 1.1), (3, 0.825)])
def test_free_vx_is_vdd_over_n_plus_one(n, vx):
    assert eldstack.free_vx(VDD, n * R_SEC, R_SEC) == pytest.approx(vx)


# regulation

def test_infinite_loop_gain_gives_the_setpoint_exactly():
    vx = eldstack.regulated_vx(VDD, 2 * R_SEC, R_SEC, math.inf)
    assert vx == 1.65
    assert eldstack.vx_error_pct(vx, VDD) == 0
    assert eldstack.regulated_vx(VDD, 2 * R_SEC, R_SEC, math.inf, m=1.5) == pytest.approx(2.2)


def test_finite_loop_gain_leaves_the_error_divided_by_one_plus_t():
    # free 1.1 V, setpoint 1.65 V, T 99
    vx = eldstack.regulated_vx(VDD, 2 * R_SEC, R_SEC, 99)
    assert vx == pytest.approx(1.6445)
    assert eldstack.vx_error_pct(vx, VDD) == pytest.approx(0.3333, abs=1e-4)


def test_error_falls_as_loop_gain_rises():
    gains = (0, 9, 99, 999)
    errors = [eldstack.vx_error_pct(eldstack.regulated_vx(VDD, 2 * R_SEC, R_SEC, gain), VDD) for gain in gains]
    assert errors[0] == pytest.approx(100 / 3)
    assert errors == sorted(errors, reverse=True)
    assert errors[1] == pytest.approx(10 * errors[2], rel=1e-9)


def test_apr_stays_off_when_the_stack_sits_above_the_setpoint():
    # N 0.5: free vx 2.2 V
    vx = eldstack.regulated_vx(VDD, 0.5 * R_SEC, R_SEC, math.inf)
    assert vx == pytest.approx(2.2)
    assert eldstack.apr_current(VDD, vx, 0.5 * R_SEC, R_SEC) == pytest.approx(0, abs=1e-15)
    assert eldstack.apr_current(VDD, 1.65, 0.5 * R_SEC, R_SEC) == 0


def test_loop_gain_is_gm_times_the_node_resistance():
    assert eldstack.node_resistance(600, 300) == pytest.approx(200)
    assert eldstack.loop_gain(0.5, 600, 300) == pytest.approx(100)


# supply current against the parallel rail

@pytest.mark.parametrize("n", [1, 2, 3.5])
def test_ideal_apr_draws_n_over_n_plus_one_of_the_reference(n):
    vx = eldstack.regulated_vx(VDD, n * R_SEC, R_SEC, math.inf)
    current = eldstack.supply_current(VDD, vx, n * R_SEC, R_SEC)
    assert current / eldstack.reference_current(VDD, n * R_SEC, R_SEC) == pytest.approx(n / (n + 1))


def test_supply_current_adds_the_quiescent_current():
    base = eldstack.supply_current(VDD, 1.65, 2 * R_SEC, R_SEC)
    assert base == pytest.approx(1.65 / R_SEC)
    assert eldstack.supply_current(VDD, 1.65, 2 * R_SEC, R_SEC, 60e-6) == pytest.approx(base + 60e-6)


# Section V by hand, in units of vdd**2 / r_sec (current in vdd / r_sec)

HAND = {
    2.0: {"current": 0.25, "apr": 0.125, "drivers": 0.375, "drivers_apr": 0.5,
          "vdd": 1.5, "optimum": 0.75, "csc": 1 / 3},
    1.5: {"current": 0.5, "apr": 1 / 6, "drivers": 0.5, "drivers_apr": 2 / 3,
          "vdd": 1.5, "optimum": 1.0, "csc": 1 / 3},
}


@pytest.mark.parametrize("m", [2.0, 1.5])
def test_closed_forms_at_n_2(m):
    expected = dict(HAND[m])
    del expected["current"]
    assert eldstack.normalized_powers(2, m) == pytest.approx(expected)


@pytest.mark.parametrize("m", [2.0, 1.5])
def test_general_functions_at_n_2_match_the_hand_values(m):
    unit = VDD ** 2 / R_SEC
    vx = VDD / m
    hand = HAND[m]
    assert eldstack.apr_current(VDD, vx, 2 * R_SEC, R_SEC) == pytest.approx(hand["current"] * VDD / R_SEC)
    assert eldstack.apr_power(VDD, vx, 2 * R_SEC, R_SEC) == pytest.approx(hand["apr"] * unit)
    assert eldstack.driver_power(VDD, vx, 2 * R_SEC, R_SEC) == pytest.approx(hand["drivers"] * unit)
    assert eldstack.supply_current(VDD, vx, 2 * R_SEC, R_SEC) * VDD == pytest.approx(hand["drivers_apr"] * unit)
    assert eldstack.reference_current(VDD, 2 * R_SEC, R_SEC, m) * VDD == pytest.approx(hand["optimum"] * unit)
    assert eldstack.csc_current(VDD, 2 * R_SEC, R_SEC) * VDD == pytest.approx(hand["csc"] * unit)


@pytest.mark.parametrize("n, m", [(1.5, 1.5), (2.0, 1.8), (3.5, 2.0), (5.0, 1.2)])
def test_general_functions_agree_with_the_closed_forms(n, m):
    unit = VDD ** 2 / R_SEC
    vx = VDD / m
    forms = eldstack.normalized_powers(n, m)
    apr = eldstack.apr_power(VDD, vx, n * R_SEC, R_SEC)
    drivers = eldstack.driver_power(VDD, vx, n * R_SEC, R_SEC)
    assert apr == pytest.approx(forms["apr"] * unit)
    assert drivers == pytest.approx(forms["drivers"] * unit)
    assert apr + drivers == pytest.approx(forms["drivers_apr"] * unit)
    assert eldstack.reference_current(VDD, n * R_SEC, R_SEC, m) * VDD == pytest.approx(forms["optimum"] * unit)
    free = eldstack.free_vx(VDD, n * R_SEC, R_SEC)
    assert eldstack.driver_power(VDD, free, n * R_SEC, R_SEC) == pytest.approx(forms["csc"] * unit)
    assert eldstack.csc_current(VDD, n * R_SEC, R_SEC) * VDD == pytest.approx(forms["csc"] * unit)


# error figures are sizes

def test_error_pct_is_a_size_in_both_directions():
    assert eldstack.error_pct(7.0, 10.0) == pytest.approx(30)
    assert eldstack.error_pct(13.0, 10.0) == pytest.approx(30)
    assert eldstack.error_pct(10.0, 7.0) == pytest.approx(300 / 7)


def test_vx_error_is_a_size_in_both_directions():
    assert eldstack.vx_error_pct(0.92 * 1.65, VDD) == pytest.approx(8)
    assert eldstack.vx_error_pct(1.08 * 1.65, VDD) == pytest.approx(8)
    assert eldstack.vx_error_pct(1.65, VDD) < eldstack.vx_error_pct(1.6, VDD) < eldstack.vx_error_pct(1.5, VDD)


@pytest.mark.parametrize("share", [0.7, 1.3])
def test_model_current_30_pct_off_the_chain_reads_30(parameters, share):
    model = eldstack.evaluate(parameters)["idd_model_ma"] / 1e3
    parameters["idd_chain"] = model / share
    assert eldstack.evaluate(parameters)["idd_err_pct"] == pytest.approx(30)


def test_model_vx_without_apr_gain_reads_its_error_as_a_size(parameters):
    parameters["apr_gm"] = 0.0
    figures = eldstack.evaluate(parameters)
    assert figures["vx_model_v"] == pytest.approx(1.0516484)
    assert figures["vx_err_model_pct"] == pytest.approx(36.264, abs=1e-3)
    assert figures["loop_gain_db"] == -math.inf


# phase and jitter

def test_phase_shift_of_known_delays():
    assert eldstack.phase_shift_deg(100e-12, 90e-12) == pytest.approx(6.84)
    assert eldstack.phase_shift_deg(90e-12, 100e-12) == pytest.approx(6.84)
    assert eldstack.phase_shift_deg(100e-12, 80e-12) == pytest.approx(13.68)
    assert eldstack.phase_shift_deg(100e-12, 90e-12, frequency=0.95e9) == pytest.approx(3.42)


def test_jitter_of_one_stage():
    assert eldstack.jitter_estimate([1e-3], [1e10]) == pytest.approx(100e-15)


def test_jitter_of_two_equal_stages_is_root_two_times_one():
    assert eldstack.jitter_estimate([1e-3, 1e-3], [1e10, 1e10]) == pytest.approx(math.sqrt(2) * 100e-15)


def test_jitter_counts_a_falling_slope_by_its_size():
    assert eldstack.jitter_estimate([1e-3, 2e-3], [-1e10, 4e10]) == pytest.approx(math.sqrt(2) * 100e-15)


@pytest.mark.parametrize("noise, slopes", [([1e-3], [0.0]), ([1e-3], [1e10, 1e10]), ([], []), ([-1e-3], [1e10])])
def test_jitter_rejects_bad_inputs(noise, slopes):
    with pytest.raises(ValueError):
        eldstack.jitter_estimate(noise, slopes)


# parameters and evaluation

def test_evaluate_the_case_file(parameters):
    figures = eldstack.evaluate(parameters)
    assert figures["n_ratio"] == pytest.approx(2.137931)
    assert figures["vx_free_v"] == pytest.approx(1.0516484)
    assert figures["loop_gain_db"] == pytest.approx(45.915, abs=1e-3)
    assert figures["vx_model_v"] == pytest.approx(1.646987)
    assert figures["vx_err_model_pct"] == pytest.approx(0.18261, abs=1e-5)
    assert figures["iapr_model_ma"] == pytest.approx(3.01311, abs=1e-5)
    assert figures["idd_model_ma"] == pytest.approx(5.73927, abs=1e-5)
    assert figures["iref_model_ma"] == pytest.approx(8.35095, abs=1e-5)
    assert figures["icsc_model_ma"] == pytest.approx(3.62637, abs=1e-5)
    assert figures["ratio_model_pct"] == pytest.approx(68.7259, abs=1e-4)
    assert figures["idd_chain_ma"] == pytest.approx(5.72)
    assert figures["idd_err_pct"] == pytest.approx(0.3368, abs=1e-4)
    assert figures["vx_chain_v"] == 1.6475
    assert figures["phase_shift_deg"] == pytest.approx(9.576)
    assert figures["jitter_fs_estimate"] == pytest.approx(37.3206, abs=1e-4)


def test_a_missing_parameter_is_named(parameters):
    del parameters["apr_gm"]
    with pytest.raises(ValueError, match="apr_gm"):
        eldstack.evaluate(parameters)


@pytest.mark.parametrize("name", ["r_sec_3v3", "r_fir_3v3"])
@pytest.mark.parametrize("value", [0.0, -290.0])
def test_a_resistance_that_is_not_positive_fails(parameters, name, value):
    parameters[name] = value
    with pytest.raises(ValueError):
        eldstack.evaluate(parameters)


@pytest.mark.parametrize(
    "case", ["garbled_value.txt", "no_equals.txt", "repeated_name.txt", "not_finite.txt", "absent.txt"]
)
def test_a_bad_parameter_file_fails(case):
    with pytest.raises(ValueError):
        eldstack.read_parameters(CASES / case)


@pytest.mark.parametrize("call", [
    lambda: eldstack.free_vx(VDD, 0, R_SEC),
    lambda: eldstack.free_vx(0, R_SEC, R_SEC),
    lambda: eldstack.free_vx(None, R_SEC, R_SEC),
    lambda: eldstack.regulated_vx(VDD, R_SEC, R_SEC, -1),
    lambda: eldstack.regulated_vx(VDD, R_SEC, R_SEC, math.nan),
    lambda: eldstack.regulated_vx(VDD, R_SEC, R_SEC, 10, m=1.0),
    lambda: eldstack.normalized_powers(2, 1.0),
    lambda: eldstack.phase_shift_deg(100e-12, 90e-12, frequency=0),
    lambda: eldstack.error_pct(1.0, 0.0),
    lambda: eldstack.error_pct(math.inf, 1.0),
])
def test_out_of_range_arguments_fail(call):
    with pytest.raises(ValueError):
        call()


# across the supply

def test_resistances_are_exact_at_the_measured_supplies(parameters):
    assert eldstack.resistances_at(parameters, 3.0) == (640, 300)
    assert eldstack.resistances_at(parameters, 3.3) == (620, 290)
    assert eldstack.resistances_at(parameters, 3.6) == (605, 282)
    assert eldstack.delay_at(parameters, 3.6) == 144e-12


def test_resistances_are_linear_between_supplies(parameters):
    assert eldstack.resistances_at(parameters, 3.15) == pytest.approx((630, 295))
    assert eldstack.resistances_at(parameters, 3.45) == pytest.approx((612.5, 286))
    assert eldstack.delay_at(parameters, 3.15) == pytest.approx(154e-12)


@pytest.mark.parametrize("vdd", [2.9, 3.7])
def test_resistances_outside_the_measured_supplies_fail(parameters, vdd):
    with pytest.raises(ValueError):
        eldstack.resistances_at(parameters, vdd)


def test_sweep_writes_one_row_per_supply(parameters, tmp_path):
    path = tmp_path / "sweep.csv"
    eldstack.write_sweep(path, eldstack.sweep(parameters, [3.0, 3.3, 3.6]))
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    assert rows[0] == [
        "vdd_v", "vx_free_v", "vx_model_v", "idd_model_ma", "iref_model_ma", "icsc_model_ma", "phase_deg"
    ]
    assert [float(row[0]) for row in rows[1:]] == [3.0, 3.3, 3.6]
    # the slower output at 3.0 V lags
    assert [float(row[6]) for row in rows[1:]] == pytest.approx([-5.472, 0.0, 4.104])
    assert float(rows[2][2]) == pytest.approx(1.646987)


def test_sweep_without_supplies_fails(parameters):
    with pytest.raises(ValueError):
        eldstack.sweep(parameters, [])
