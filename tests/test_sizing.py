import csv
from pathlib import Path

import numpy as np
import pytest

from sizing import delay, gmid, spice
from sizing.lookup import DelayTable, GmIdTable, TableError

CASES = Path(__file__).parent / "cases" / "sizing"


# kit sweep

@pytest.fixture(scope="module")
def kit_sweep():
    nfet = gmid.DEVICES["nfet_01v8"]
    pfet = gmid.DEVICES["pfet_01v8"]
    instances = [
        gmid.Instance(nfet, 1.0, 2.0),
        gmid.Instance(nfet, 1.0, 4.0),
        gmid.Instance(pfet, 1.0, 2.0),
    ]
    return gmid.characterize(instances, step=0.02, name="test_gmid")


def _curve(rows, device, width, quantity):
    selected = [row for row in rows if row["device"] == device and row["w_um"] == width]
    return np.array([row["vgs_v"] for row in selected]), np.array([row[quantity] for row in selected])


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_weak_inversion_gm_id_is_one_over_n_ut(kit_sweep, device):
    _, current = _curve(kit_sweep, device, 2.0, "id_w_ua_um")
    _, gm_id = _curve(kit_sweep, device, 2.0, "gm_id_per_v")
    weak = gm_id[current < 0.01]
    assert len(weak) > 5
    # 1 / (n UT) at 27 C for n from 1.1 to 1.8
    assert 22 < weak.max() < 35
    assert gm_id[-1] < 5


def test_current_scales_with_width(kit_sweep):
    vgs, narrow = _curve(kit_sweep, "nfet_01v8", 2.0, "id_w_ua_um")
    _, wide = _curve(kit_sweep, "nfet_01v8", 4.0, "id_w_ua_um")
    for bias in (0.5, 0.9, 1.5):
        index = int(np.argmin(np.abs(vgs - bias)))
        assert wide[index] * 4.0 / (narrow[index] * 2.0) == pytest.approx(2.0, rel=0.1)
        assert wide[index] / narrow[index] == pytest.approx(1.0, rel=0.1)


def test_strong_inversion_values_are_plausible(kit_sweep):
    vgs, current = _curve(kit_sweep, "nfet_01v8", 2.0, "id_w_ua_um")
    _, cgg = _curve(kit_sweep, "nfet_01v8", 2.0, "cgg_w_ff_um")
    top = int(np.argmax(vgs))
    assert 50 < current[top] < 500
    # gate oxide of about 8 fF/um2 over L = 1 um, plus overlap
    assert 6 < cgg[top] < 12


# wrdata parsing

def test_wrdata_reads_columns():
    columns = spice.read_wrdata((CASES / "wrdata_good.txt").read_text(), ["id_1", "gm_1"])
    assert columns["scale"].tolist() == [0.0, 0.1]
    assert columns["gm_1"][1] == pytest.approx(2.4e-9)


@pytest.mark.parametrize("name", ["wrdata_short_row.txt", "wrdata_nan.txt", "wrdata_text.txt", "wrdata_header_only.txt"])
def test_garbled_wrdata_raises(name):
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata((CASES / name).read_text(), ["id_1", "gm_1"])


def test_wrdata_with_other_columns_raises():
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata((CASES / "wrdata_good.txt").read_text(), ["gm_1", "id_1"])


def test_empty_wrdata_raises():
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata("", ["id_1"])


def _sweep_file(columns):
    names = ["id_1", "gm_1", "gds_1", "vth_1", "cgg_1"]
    lines = ["v-sweep " + " ".join(names)]
    for row in zip(*columns):
        lines.append(" ".join(f"{value:.10e}" for value in row))
    return "\n".join(lines) + "\n"


def _one_instance(step=0.3):
    device = gmid.DEVICES["nfet_01v8"]
    vgs = gmid.expected_sweep(device, step)
    return [gmid.Instance(device, 1.0, 5.0)], vgs


def _check_file(value):
    return f"frequency cac_1\n1e6 {value:.10e}\n"


def test_sweep_table_from_files():
    instances, vgs = _one_instance()
    current = 1e-12 * np.exp(vgs / 0.04)
    files = {
        "sweep_nfet_01v8.txt": _sweep_file([vgs, current, current * 25, current / 100, vgs * 0 + 0.5, vgs * 0 + 30e-15]),
        "check.txt": _check_file(30e-15),
    }
    rows = gmid.table_rows(instances, files, step=0.3)
    assert len(rows) == len(vgs)
    assert rows[-1]["id_w_ua_um"] == pytest.approx(current[-1] / 5.0 * 1e6)
    assert rows[-1]["gm_id_per_v"] == pytest.approx(25.0)
    assert rows[-1]["cgg_w_ff_um"] == pytest.approx(6.0)


def test_sweep_holding_one_value_raises():
    instances, vgs = _one_instance()
    flat = vgs * 0 + 1e-4
    files = {
        "sweep_nfet_01v8.txt": _sweep_file([vgs, flat, flat * 5, flat / 20, flat * 0 + 0.5, flat * 0 + 30e-15]),
        "check.txt": _check_file(30e-15),
    }
    with pytest.raises(spice.SpiceError):
        gmid.table_rows(instances, files, step=0.3)


def test_short_sweep_raises():
    instances, vgs = _one_instance()
    current = 1e-12 * np.exp(vgs / 0.04)
    columns = [vgs, current, current * 25, current / 100, vgs * 0 + 0.5, vgs * 0 + 30e-15]
    files = {
        "sweep_nfet_01v8.txt": _sweep_file([column[:-1] for column in columns]),
        "check.txt": _check_file(30e-15),
    }
    with pytest.raises(spice.SpiceError):
        gmid.table_rows(instances, files, step=0.3)


def test_gate_capacitance_disagreeing_with_ac_raises():
    instances, vgs = _one_instance()
    current = 1e-12 * np.exp(vgs / 0.04)
    files = {
        "sweep_nfet_01v8.txt": _sweep_file([vgs, current, current * 25, current / 100, vgs * 0 + 0.5, vgs * 0 + 30e-15]),
        "check.txt": _check_file(60e-15),
    }
    with pytest.raises(spice.SpiceError):
        gmid.table_rows(instances, files, step=0.3)


# ngspice and kit

def test_failing_deck_raises():
    deck = "* bad\nv1 a 0 1\nx1 a 0 no_such_cell\n.control\nop\nwrdata out.txt v(a)\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(spice.Job("test_bad", deck, ["out.txt"]))


def test_missing_output_raises():
    deck = "* no output\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nwrdata out.txt v(b)\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(spice.Job("test_missing", deck, ["out.txt"]))


def test_missing_ngspice_raises(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(spice.SpiceError, match="ngspice"):
        spice.run(spice.Job("test_path", "* empty\n.end\n", []))


def test_missing_pdk_raises(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SpiceError, match="PDK_ROOT"):
        spice.pdk_root()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError):
        gmid.build_deck([gmid.Instance(gmid.DEVICES["nfet_01v8"], 1.0)])


def test_mosfet_fingers_and_junctions():
    line = spice.mosfet("xp1", "y", "a", "sup", "sup", "pfet_01v8", 12.5, 0.15)
    fields = dict(item.split("=") for item in line.split()[6:])
    assert float(fields["w"]) * int(fields["m"]) == pytest.approx(12.5)
    assert int(fields["m"]) == 3
    assert float(fields["ad"]) == pytest.approx(0.29 * 12.5 / 3, rel=1e-4)
    assert float(fields["ps"]) == pytest.approx(2 * (12.5 / 3 + 0.29), rel=1e-4)
    assert " m=" not in spice.mosfet("xn1", "y", "a", "0", "0", "nfet_01v8", 5.0, 0.15)


# delay extraction

def _ramp(time_axis, middle, slew, direction, supply):
    """Linear edge between the two rails with its 10-90 % time equal to slew."""
    fraction = np.clip((time_axis - middle) / (slew / 0.8) + 0.5, 0.0, 1.0)
    return supply * (fraction if direction > 0 else 1.0 - fraction)


def _waveforms(order):
    supply = 1.5
    # coarse samples off the edge centres, so only interpolation gets within 0.1 ps
    time_axis = np.arange(0.0, 10e-9, 3e-12)
    first, second = 2.0011e-9, 7.0017e-9
    rise = {"delay": 120e-12, "slew": 80e-12, "input_slew": 40e-12}
    fall = {"delay": 45e-12, "slew": 30e-12, "input_slew": 60e-12}
    edges = (rise, fall) if order == "rise first" else (fall, rise)

    vin = np.full_like(time_axis, supply if order == "rise first" else 0.0)
    vout = supply - vin
    for time_edge, edge in zip((first, second), edges):
        out_up = edge is rise
        part = time_axis >= time_edge - 1e-9
        vin[part] = _ramp(time_axis[part], time_edge, edge["input_slew"], -1 if out_up else 1, supply)
        vout[part] = _ramp(time_axis[part], time_edge + edge["delay"], edge["slew"], 1 if out_up else -1, supply)
    return time_axis, vin, vout, supply, 0.5 * (first + second), rise, fall


@pytest.mark.parametrize("order", ["rise first", "fall first"])
def test_inverter_edges_known_answer(order):
    time_axis, vin, vout, supply, split, rise, fall = _waveforms(order)
    measured_rise, measured_fall = delay.inverter_edges(time_axis, vin, vout, 0.0, supply, split)
    for measured, expected in ((measured_rise, rise), (measured_fall, fall)):
        assert measured.delay == pytest.approx(expected["delay"], abs=0.1e-12)
        assert measured.slew == pytest.approx(expected["slew"], abs=0.1e-12)
        assert measured.input_slew == pytest.approx(expected["input_slew"], abs=0.1e-12)
    assert measured_rise.direction == "rise"
    assert measured_fall.direction == "fall"


def test_non_inverting_stage_raises():
    time_axis, vin, vout, supply, split, *_ = _waveforms("rise first")
    with pytest.raises(delay.EdgeError):
        delay.inverter_edges(time_axis, supply - vin, vout, 0.0, supply, split)


def test_output_that_never_switches_raises():
    time_axis, vin, _, supply, split, *_ = _waveforms("rise first")
    with pytest.raises(delay.EdgeError):
        delay.inverter_edges(time_axis, vin, np.zeros_like(time_axis), 0.0, supply, split)


def test_unsettled_output_raises():
    time_axis, vin, vout, supply, split, *_ = _waveforms("rise first")
    vout = np.where(time_axis > 9e-9, 0.5 * supply, vout)
    with pytest.raises(delay.EdgeError):
        delay.inverter_edges(time_axis, vin, vout, 0.0, supply, split)


def test_two_rising_edges_raise():
    time_axis, vin, vout, supply, split, *_ = _waveforms("rise first")
    second = time_axis >= split
    for wave in (vin, vout):
        wave[second] = np.interp(time_axis[second] - split, time_axis, wave)
    with pytest.raises(delay.EdgeError, match="two rise"):
        delay.inverter_edges(time_axis, vin, vout, 0.0, supply, split)


@pytest.mark.parametrize("rise, fall, expected", [(100.0, 50.0, ("rise", 100.0)), (50.0, 100.0, ("fall", 100.0))])
def test_slower_edge_both_orders(rise, fall, expected):
    assert delay.slower(rise, fall) == expected


# lookup

def test_width_for_current_known_answer():
    table = GmIdTable.load("nfet_test", CASES)
    assert table.width_for_current(0.5, 10.0, 100e-6) == pytest.approx(0.5)
    assert table.width_for_current(1.0, 10.0, 100e-6) == pytest.approx(1.0)
    # linear in log L, halfway between 0.5 and 1 um
    assert table.at(0.5 ** 0.5, 10.0, "id_w_ua_um") == pytest.approx(150.0)
    assert table.at(0.5, 10.0, "vgs_v") == pytest.approx(0.75)


def test_lookup_uses_upper_branch_only():
    table = _synthetic_gmid()
    assert table.at(0.5, 21.0, "id_w_ua_um") == pytest.approx(90.0)
    with pytest.raises(TableError):
        table.at(0.5, 24.0, "id_w_ua_um")
    with pytest.raises(TableError):
        table.at(3.0, 10.0, "id_w_ua_um")


def test_operating_point_is_consistent():
    point = _synthetic_gmid().operating_point(1.0, 12.0, 180e-6)
    assert point["w_um"] == pytest.approx(2.0)
    assert point["gm_s"] == pytest.approx(12.0 * 180e-6)
    assert point["gds_s"] == pytest.approx(point["gm_s"] / 24.0)
    assert point["cgg_f"] == pytest.approx(1.25e-15 * 2.0)


def _synthetic_gmid():
    return GmIdTable.load("nfet_test", CASES)


def _synthetic_delay(swap=False):
    with (CASES / "delay_synthetic.csv").open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if swap:
        for row in rows:
            row["corner"] = {"early": "late", "late": "early"}[row["corner"]]
    return DelayTable(rows, "delay_synthetic.csv")


def test_delay_interpolation_known_answer():
    table = _synthetic_delay()
    width, load = 1 / 0.375, 0.55
    expected = 10 + 100 * load / width
    result = table.delay("early", width, load)
    assert result["rise_ps"] == pytest.approx(expected)
    assert result["fall_ps"] == pytest.approx(0.5 * expected)
    with pytest.raises(TableError):
        table.delay("early", 8.0, load)


@pytest.mark.parametrize("swap", [False, True])
def test_worst_edge_and_corner_both_orders(swap):
    table = _synthetic_delay(swap)
    rising_corner, falling_corner = ("late", "early") if swap else ("early", "late")
    assert table.delay(rising_corner, 2.0, 1.0)["worst_edge"] == "rise"
    assert table.delay(falling_corner, 2.0, 1.0)["worst_edge"] == "fall"
    assert table.worst_corner(2.0, 1.0) == (falling_corner, "fall", pytest.approx(72.0))


def test_missing_table_raises(tmp_path):
    with pytest.raises(TableError):
        GmIdTable.load("nfet_01v8", tmp_path)
    with pytest.raises(TableError):
        DelayTable.load(tmp_path)
