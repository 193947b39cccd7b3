"""Writes the generated parts of doc/datasheet.md and its curves from the run folders that signoff leaves."""

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import mismatch  # noqa: E402
from runs import RunError, read_figures, read_values, runs, spread  # noqa: E402

CORNERS = ["tt", "ss_hot", "ff_cold", "ss_cold"]
COLOURS = {"tt": "tab:green", "ss_hot": "tab:red", "ff_cold": "tab:blue", "ss_cold": "tab:purple"}
TYPICAL = ("tt", 3.3)
MODEL_COLUMNS = ["vdd_v", "vx_free_v", "vx_model_v", "idd_model_ma", "iref_model_ma", "icsc_model_ma", "phase_deg"]
NETLISTS = {True: "extracted core", False: "schematic"}

# The step bench's supply has risen by 2 us and starts to fall at 15 us.
STEP_RISEN = 2e-6
STEP_SETTLED = 14e-6


@dataclass(frozen=True)
class Item:
    label: str
    bench: str
    figure: str
    unit: str
    digits: int
    row: str | tuple = ""  # the configuration's rows whose limits apply
    scale: float = 1.0
    stepped: bool = False  # the bench steps its own supply, so a run is named by its corner alone


@dataclass
class Characteristic:
    least: float
    least_where: str
    typical: float
    greatest: float
    greatest_where: str
    netlist: str


GROUPS = [
    ("Regulated stack, carrier running", [
        Item("Vx", "chain", "vx_v", "V", 3),
        Item("Vx error against Vdd/2", "chain", "vx_err_pct", "%", 3, "vx_error"),
        Item("Vx sag when the carrier starts at once", "chain", "vx_sag_mv", "mV", 0),
        Item("Pass-device current", "chain", "ipass_ma", "mA", 2, "pass_current"),
    ]),
    ("Outputs, 1.9 GHz carrier, switch-pair load", [
        Item("Swing, share of Vx", "chain", "swing_pct", "%", 1, "swing"),
        Item("Duty cycle, each side", "chain", "duty_pct", "%", 2, "duty"),
        Item("Rise time, 20 to 80 %, slowest edge", "chain", "rise_ps", "ps", 0),
        Item("Fall time, 80 to 20 %, slowest edge", "chain", "fall_ps", "ps", 0),
    ]),
    ("Supply current", [
        Item("Supply current, carrier running", "ratio", "idd_ma", "mA", 2, ("supply_current", "current_typ")),
        Item("Parallel-rail reference, an identical core with Vx held at Vdd/2", "ratio", "iref_ma", "mA", 2),
        Item("Supply current, share of the reference", "ratio", "ratio_pct", "%", 1, "current_ratio"),
        Item("Supply current, en high, carrier stopped", "idle", "idd_ma", "mA", 2),
        Item("Supply current, en low and ibias off", "enable", "ioff_ua", "nA", 2, "power_down", scale=1e3),
    ]),
    ("APR, carrier stopped", [
        Item("Loop gain at low frequency", "loop", "gain_db", "dB", 1),
        Item("Crossover frequency", "loop", "ugf_mhz", "MHz", 2),
        Item("Phase margin", "loop", "pm_deg", "deg", 1, "apr_phase_margin"),
        Item("Vx error 2 us after a 3.0 to 3.6 V supply step", "step", "settle_err_pct", "%", 3, "apr_step", stepped=True),
        Item("Vx error 5 us after a 10 us power-up ramp", "startup", "vx_err_pct", "%", 3, "startup"),
        Item("The same with ibias 5 us late", "startup_late", "vx_err_pct", "%", 3, "startup_late"),
    ]),
    ("Peak voltage across any drv1 or drv2 device", [
        Item("Carrier keyed with 1 us envelope ramps", "stress", "vpeak", "V", 3, "stress_corners"),
        Item("en low, high, low, carrier running", "enable", "vpeak", "V", 3, "enable_stress"),
        Item("3.0 to 3.6 V supply step, carrier running", "surge", "vpeak", "V", 3, "surge", stepped=True),
        Item("Power-up, 10 us ramp", "startup", "vpeak", "V", 3, "startup_stress"),
        Item("Power-up, ibias 5 us late", "startup_late", "vpeak", "V", 3, "startup_late_stress"),
        Item("Carrier keyed on at once, and off at once after Vx has settled", "hardkey", "vpeak", "V", 3, "hardkey"),
        Item("en falling, carrier stopped", "turnoff", "vpeak", "V", 3, "turnoff"),
        Item("drv1 p-well forward bias on its deep n-well, power-up", "startup", "vwell", "V", 3, "well_startup"),
        Item("The same through en low, high, low", "enable", "vwell", "V", 3, "well_enable"),
    ]),
    ("Model", [
        Item("Supply current, model", "model", "idd_model_ma", "mA", 2),
        Item("Supply current, share of the reference, model", "model", "ratio_model_pct", "%", 1),
        Item("Model against transistors, supply current error", "model", "idd_err_pct", "%", 1, "model_current"),
        Item("Vx error against Vdd/2, model", "model", "vx_err_model_pct", "%", 3),
        Item("Output phase shift across 3.0 to 3.6 V, model", "model", "phase_shift_deg", "deg", 1, "phase_shift"),
        Item("Additive jitter, estimate from .noise", "model", "jitter_fs_estimate", "fs", 0),
    ]),
]


# table computation

def characteristic(points, stepped=False):
    """Least and greatest over every corner and supply, and the mean at tt, 3.3 V, of (Run, value) pairs.

    Mismatch samples are left out. A figure printed once for each side gives two values for its run.
    """
    points = [(run, value) for run, value in points if run.sample is None]
    if not points:
        raise RunError("no corner runs")
    typical = [value for run, value in points
               if run.corner == TYPICAL[0] and run.temp is None and (stepped or abs(run.vdd - TYPICAL[1]) < 1e-9)]
    if not typical:
        raise RunError(f"no run at {TYPICAL[0]}, {TYPICAL[1]} V")
    netlists = {run.extracted for run, _ in points}
    if len(netlists) > 1:
        raise RunError("the runs mix the extracted core and the schematic")
    least = min(points, key=lambda point: point[1])
    greatest = max(points, key=lambda point: point[1])
    where = (lambda run: run.corner) if stepped else (lambda run: run.where)
    return Characteristic(least[1], where(least[0]), float(np.mean(typical)), greatest[1], where(greatest[0]),
                          NETLISTS[netlists.pop()])


def limit_text(spec):
    """The limit of a configuration row, as the table shows it."""
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif high is not None:
        text = f"≤ {high:g}"
    elif low is not None:
        text = f"≥ {low:g}"
    else:
        raise RunError(f"row {spec.get('name')} has no limit")
    where = list(spec.get("corners", []))
    vdd = spec.get("at", {}).get("vdd")
    if vdd is not None:
        where.append(" and ".join(f"{v:.1f}" for v in (vdd if isinstance(vdd, list) else [vdd])) + " V")
    if where:
        text += " at " + ", ".join(where)
    if spec.get("stretch"):
        text += " (stretch)"
    return text


def read_limits(config):
    """Every [[spec]] row of a signoff configuration and of the files it includes, by name."""
    config = Path(config)
    if not config.is_file():
        raise RunError(f"{config} is missing")
    try:
        data = tomllib.loads(config.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RunError(f"{config}: {error}") from None
    rows = {}
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        rows.update(read_limits(ROOT / name))
    rows.update({spec["name"]: spec for spec in data.get("spec", [])})
    return rows


# reading a run

def bench_points(spec, bench, figure, cache):
    """(Run, value) pairs of one printed figure over every run of a bench."""
    if bench not in cache:
        cache[bench] = runs(spec, bench)
    points = []
    for run in cache[bench]:
        for value in read_figures(run.log, [figure])[figure]:
            points.append((run, value))
    return points


def read_model(path):
    """The columns of a model.csv, each as an array, rows in supply order."""
    if not path.is_file():
        raise RunError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or [name.strip() for name in lines[0].split(",")] != MODEL_COLUMNS:
        raise RunError(f"{path}: the header is not {','.join(MODEL_COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = [float(word) for word in line.split(",")]
        except ValueError:
            raise RunError(f"{path}:{number}: unreadable line {line.strip()[:60]!r}") from None
        if len(row) != len(MODEL_COLUMNS) or not all(map(math.isfinite, row)):
            raise RunError(f"{path}:{number}: unreadable line {line.strip()[:60]!r}")
        rows.append(row)
    if len(rows) < 2:
        raise RunError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise RunError(f"{path}: the supply column does not rise")
    return {name: data[:, i] for i, name in enumerate(MODEL_COLUMNS)}


def corner_runs(spec, bench, cache):
    """The run at each of the four corners' own supplies, by corner."""
    if bench not in cache:
        cache[bench] = runs(spec, bench)
    found = {}
    for run in cache[bench]:
        if run.sample is None and run.corner in CORNERS and run.folder.name == run.corner:
            found[run.corner] = run
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise RunError(f"{Path(spec) / bench} has no run at {', '.join(missing)}")
    return found


def duty_groups(values):
    """Duty values of the rows duty (by corner) and duty_mismatch (by the samples' corner) of a values.csv."""
    groups = {}
    for value in values:
        if value.row == "duty":
            groups.setdefault(value.where, []).append(value.value)
        elif value.row == "duty_mismatch":
            match = mismatch.WHERE.fullmatch(value.where)
            if not match:
                raise RunError(f"values.csv: duty_mismatch at {value.where!r}, which names no sample")
            groups.setdefault(f"{match['corner']} samples", []).append(value.value)
    if not groups:
        raise RunError("values.csv has no duty or duty_mismatch rows")
    return groups


def sample_corners(groups):
    """The corners of the mismatch samples among duty groups, in their order."""
    return [name.removesuffix(" samples") for name in groups if name.endswith(" samples")]


def netlist_of(chosen):
    labels = {NETLISTS[run.extracted] for run in chosen}
    if len(labels) > 1:
        raise RunError(f"the runs of {chosen[0].bench} mix the extracted core and the schematic")
    return labels.pop()


def gather(run, limits, mismatch_folder, samples, supplies, corners):
    """Everything the datasheet shows, read and checked before anything is written."""
    spec = Path(run) / "spec"
    if not spec.is_dir():
        raise RunError(f"{spec} is missing: name the folder of a signoff run")
    cache, table = {}, []
    for heading, items in GROUPS:
        lines = []
        for item in items:
            try:
                found = characteristic(bench_points(spec, item.bench, item.figure, cache), item.stepped)
            except RunError as error:
                raise RunError(f"{item.bench}.{item.figure}: {error}") from None
            rows = [item.row] if isinstance(item.row, str) else list(item.row)
            missing = [row for row in rows if row and row not in limits]
            if missing:
                raise RunError(f"the configuration has no row {missing[0]}")
            source = f"model on block runs, {found.netlist}" if item.bench == "model" else f"{item.bench}, {found.netlist}"
            lines.append((item, found, "; ".join(limit_text(limits[row]) for row in rows if row), source))
        table.append((heading, lines))

    # duty cycle of the run's own mismatch samples
    samples_points = [(r, v) for r, v in bench_points(spec, "chain", "duty_pct", cache) if r.sample is not None]
    if not samples_points:
        raise RunError(f"{spec / 'chain'} has no mismatch samples")
    sample_spread = spread([value for _, value in samples_points])
    sample_count = len({r.sample for r, _ in samples_points})
    sample_corners_seen = list(dict.fromkeys(r.corner for r, _ in samples_points))

    data = {
        "table": table,
        "samples": (sample_count, sample_corners_seen, sample_spread, netlist_of([r for r, _ in samples_points]),
                    limit_text(limits["duty_mismatch"])),
        "duty": duty_groups(read_values(spec / "values.csv")),
        "duty_limit": limits["duty"],
        "loop": {}, "step": {}, "model": {}, "chain": {}, "ratio": {},
    }
    for corner, one in corner_runs(spec, "loop", cache).items():
        data["loop"][corner] = measure.read_table(one.folder / "loop.dat", ["tre", "tim"])
    for corner, one in corner_runs(spec, "step", cache).items():
        data["step"][corner] = measure.read_table(one.folder / "step.dat", ["v(vx)"])
    for corner, one in corner_runs(spec, "model", cache).items():
        data["model"][corner] = read_model(one.folder / "model.csv")
    for bench, names in (("chain", ["vx_v", "idd_ma"]), ("ratio", ["idd_ma", "iref_ma"])):
        for one in cache.get(bench) or runs(spec, bench):
            if one.sample is None and one.corner in CORNERS:
                data[bench].setdefault(one.corner, []).append((one.vdd, read_figures(one.log, names)))
    data["netlists"] = {bench: netlist_of([r for r in cache[bench] if r.sample is None]) for bench in ("chain", "ratio", "loop", "step")}
    chain_tt = corner_runs(spec, "chain", cache)["tt"].folder / "chain.dat"
    if not chain_tt.is_file():
        raise RunError(f"{chain_tt} is missing")
    layout = ROOT / "doc/plots/core_layout.png"
    if not layout.is_file():
        raise RunError(f"{layout} is missing: run make plots")

    summary = mismatch.summarize(Path(mismatch_folder) / "spec", samples, supplies, corners)
    if not summary.lines:
        raise RunError(f"{mismatch_folder} holds no mismatch figures, so run make mismatch first ({'; '.join(summary.failures[:3])})")
    data["mismatch"] = summary
    return data


# curves

def titled(axes, what, label):
    axes.set_title(f"{what}\n{label}", fontsize=9)


def draw_supply(data, label, path):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    for corner in CORNERS:
        model, colour = data["model"][corner], COLOURS[corner]
        upper.plot(model["vdd_v"], model["vx_model_v"], color=colour, label=corner)
        upper.plot(model["vdd_v"], model["vx_free_v"], color=colour, linestyle=":")
        lower.plot(model["vdd_v"], model["idd_model_ma"], color=colour)
        lower.plot(model["vdd_v"], model["iref_model_ma"], color=colour, linestyle="--")
        for vdd, figures in data["chain"].get(corner, []):
            upper.plot(vdd, figures["vx_v"][0], "o", color=colour, markersize=5)
            lower.plot(vdd, figures["idd_ma"][0], "o", color=colour, markersize=5)
        for vdd, figures in data["ratio"].get(corner, []):
            lower.plot(vdd, figures["iref_ma"][0], "s", color=colour, markerfacecolor="none", markersize=5)
    upper.set_ylabel("Vx (V)")
    lower.set_ylabel("supply current (mA)")
    lower.set_xlabel("supply (V)")
    upper.legend(fontsize=7, ncol=4, loc="upper left")
    lower.plot([], [], "k-", label="model")
    lower.plot([], [], "k--", label="model, parallel rail")
    lower.plot([], [], "ko", label="chain")
    lower.plot([], [], "ks", markerfacecolor="none", label="ratio, parallel rail")
    lower.legend(fontsize=7, ncol=2, loc="upper left")
    titled(upper, "Vx (dotted: free stack point) and supply current, four corners", label)
    save(figure, [upper, lower], path)


def draw_phase(data, label, path):
    figure, axes = plt.subplots(figsize=(6.4, 4.8), dpi=100)
    for corner in CORNERS:
        model = data["model"][corner]
        axes.plot(model["vdd_v"], model["phase_deg"], color=COLOURS[corner], label=corner)
    axes.set_xlabel("supply (V)")
    axes.set_ylabel("output phase against 3.3 V (deg)")
    axes.legend(fontsize=8)
    titled(axes, "Output phase against supply, model, four corners", label)
    save(figure, [axes], path)


def draw_loop(data, label, path):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    for corner in CORNERS:
        table = data["loop"][corner]
        frequency, gain = table["frequency"], table["tre"] + 1j * table["tim"]
        dc, crossover, margin = measure.loop_figures(frequency, table["tre"], table["tim"])
        upper.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=COLOURS[corner],
                       label=f"{corner}: {dc:.1f} dB, {crossover / 1e6:.2f} MHz, {margin:.0f} deg")
        lower.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), color=COLOURS[corner])
        lower.plot(crossover, margin - 180, "o", color=COLOURS[corner], markersize=4)
    upper.axhline(0, color="k", linewidth=0.6)
    lower.axhline(-180, color="k", linewidth=0.6)
    upper.set_ylabel("|T| (dB)")
    lower.set_ylabel("phase of T (deg)")
    lower.set_xlabel("frequency (Hz)")
    upper.legend(fontsize=7)
    titled(upper, "APR loop gain T, carrier stopped, four corners (dots: crossover)", label)
    save(figure, [upper, lower], path)


def draw_step(data, label, path):
    figure, (whole, settling) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100)
    for corner in CORNERS:
        table = data["step"][corner]
        time, vx = table["time"], table["v(vx)"]
        whole.plot(time * 1e6, vx, color=COLOURS[corner], label=corner)
        shown = (time >= STEP_RISEN) & (time <= STEP_RISEN + 4e-6)
        settled = np.interp(STEP_SETTLED, time, vx)
        settling.plot(time[shown] * 1e6, 1e3 * (vx[shown] - settled), color=COLOURS[corner])
    whole.set_ylabel("Vx (V)")
    settling.set_ylabel(f"Vx - Vx({STEP_SETTLED * 1e6:.0f} us) (mV)")
    settling.set_xlabel("time (us)")
    whole.legend(fontsize=7, ncol=4)
    titled(whole, "Vx through a 3.0 to 3.6 V supply step and back, carrier stopped, four corners", label)
    save(figure, [whole, settling], path)


def mismatch_duty(summary):
    """Duty values of the mismatch run by corner, every supply together."""
    groups = {}
    for line in summary.lines:
        if line.figure == "duty_pct":
            groups.setdefault(line.corner, []).extend(line.values)
    return groups


def draw_duty(data, label, path):
    limit = data["duty_limit"]
    groups = list(data["duty"].items())
    groups += [(f"{corner}\nmake mismatch", values) for corner, values in mismatch_duty(data["mismatch"]).items()]
    figure, axes = plt.subplots(figsize=(6.4, 4.8), dpi=100)
    for x, (where, values) in enumerate(groups):
        spread_x = np.linspace(-0.12, 0.12, len(values)) if len(values) > 2 else np.zeros(len(values))
        colour = COLOURS.get(where.split()[0], "tab:gray")
        axes.plot(x + spread_x, values, "o", color=colour, markersize=5 if len(values) < 50 else 2)
    for bound in (limit["min"], limit["max"]):
        axes.axhline(bound, color="k", linestyle="--", linewidth=0.8)
    for bound in mismatch.DUTY_GOAL:
        axes.axhline(bound, color="k", linestyle=":", linewidth=0.8)
    axes.set_xticks(range(len(groups)), [where for where, _ in groups], fontsize=7)
    shown = [value for _, values in groups for value in values]
    axes.set_ylim(min([limit["min"] - 1, *shown]) - 0.2, max([limit["max"] + 1, *shown]) + 0.2)
    axes.set_ylabel("duty cycle (%)")
    titled(axes, "Output duty cycle, each side, at the corners and the mismatch samples\n(dashed: limit, dotted: goal)",
           label)
    save(figure, [axes], path)


def save(figure, axes, path):
    for one in axes:
        one.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# datasheet text

def number(value, digits):
    """Fixed decimals, or two significant digits for a value that would show as zero."""
    text = f"{value:.{digits}f}"
    if value != 0 and float(text) == 0:
        return f"{value:.2g}"
    return text


def characteristics_block(data, label):
    lines = [
        f"From the {label}. Typical is tt at 3.3 V, and minimum and maximum are taken over the four corners and "
        "the supplies that each testbench runs, with the run that gave them in parentheses. The source names the "
        "testbench and whether core was extracted or the schematic (the APR and the setpoint are always schematics).",
        "",
        "| Parameter | Min | Typ | Max | Unit | Limit | Source |",
        "|---|---|---|---|---|---|---|",
    ]
    for heading, rows in data["table"]:
        lines.append(f"| **{heading}** | | | | | | |")
        for item, found, limit, source in rows:
            low, typical, high = (number(v * item.scale, item.digits) for v in (found.least, found.typical, found.greatest))
            lines.append(f"| {item.label} | {low} ({found.least_where}) | {typical} | {high} ({found.greatest_where}) "
                         f"| {item.unit} | {limit} | {source} |")
    count, corners, s, netlist, limit = data["samples"]
    lines.append(f"| Duty cycle, each side, {count} mismatch samples at {mismatch.corners_text(corners)} "
                 f"(σ {s.sigma:.3f} %) | {s.least:.2f} | "
                 f"{s.mean:.2f} | {s.greatest:.2f} | % | {limit} | chain, {netlist} |")
    return lines


def mismatch_block(summary):
    goal = f"{mismatch.DUTY_GOAL[0]:g} to {mismatch.DUTY_GOAL[1]:g} %"
    lines = [
        f"From `make mismatch` in {summary.folder} ({mismatch.netlist_text(summary)}): the chain at "
        f"{mismatch.corners_text(summary.corners)} with mismatch samples 1 to {summary.samples} at "
        f"{mismatch.supplies_text(summary.supplies)}. σ is the sample standard deviation. Outside counts the samples "
        f"with a value outside the limit, and the last column those with a side outside the duty cycle goal of {goal}, "
        f"which every sample must hold at {mismatch.corners_text(mismatch.DUTY_GOAL_CORNERS)} from 3.0 to 3.6 V.",
        "",
        f"| Figure | Corner | Supply (V) | Samples | Mean | σ | Min | Max | Limit | Outside | Outside {goal} |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for line in summary.lines:
        if len(line.values) < 2:
            raise RunError(f"{summary.folder}: {line.figure} at {line.corner}, {line.vdd:g} V has too few values "
                           "for a spread")
        s = spread(line.values)
        limit = (f"{mismatch.DUTY_RANGE[0]:g} to {mismatch.DUTY_RANGE[1]:g} %" if line.figure == "duty_pct"
                 else f"≤ {mismatch.VX_ERROR_MAX:g} %")
        name = "Duty cycle, each side (%)" if line.figure == "duty_pct" else "Vx error against Vdd/2 (%)"
        outside_goal = "–" if line.outside_goal is None else line.outside_goal
        lines.append(f"| {name} | {line.corner} | {line.vdd:.1f} | {line.samples} | {s.mean:.3f} | {s.sigma:.3f} | "
                     f"{s.least:.3f} | {s.greatest:.3f} | {limit} | {line.missed} | {outside_goal} |")
    if summary.failures:
        lines += ["", f"{len(summary.failures)} of the runs failed or are missing:", ""]
        lines += [f"- {failure}" for failure in summary.failures]
    else:
        lines += ["", "Every sample run finished and was measured."]
    return lines


def curves_block(data, label):
    netlists = data["netlists"]
    corners = sample_corners(data["duty"])
    samples_text = f" and the mismatch samples at {mismatch.corners_text(corners)}" if corners else ""
    figures = [
        ("supply.png", "Vx and supply current",
         f"Model lines at the four corners, with the chain and ratio testbenches as points ({netlists['chain']}), {label}."),
        ("chain_tt.png", "Chain at tt",
         f"Outputs and Vx at tt, 3.3 V, with the carrier started at once, chain testbench ({netlists['chain']}), {label}."),
        ("loop.png", "APR loop gain",
         f"APR loop gain and phase at the four corners, loop testbench ({netlists['loop']}), {label}."),
        ("step.png", "Supply step",
         f"Vx through the 3.0 to 3.6 V supply step and back at the four corners, step testbench ({netlists['step']}), {label}."),
        ("duty.png", "Duty cycle",
         f"Duty cycle of each output at the four corners{samples_text}, from values.csv of the {label}, and the "
         f"samples of `make mismatch` at {mismatch.corners_text(data['mismatch'].corners)} from "
         f"{data['mismatch'].folder}, every supply together."),
        ("phase.png", "Output phase",
         f"Output phase against supply at the four corners, model, {label}."),
    ]
    lines = []
    for name, alt, caption in figures:
        lines += [f"![{alt}](plots/{name})", "", f"*{caption}*", ""]
    return lines[:-1]


def replace_block(text, name, source, lines, generator="doc/plots/datasheet.py"):
    """The text with the lines between the markers of one generated block renewed."""
    pattern = re.compile(rf"^<!-- {name}: generated .*?-->\n.*?^<!-- end {name} -->$", re.M | re.S)
    if len(pattern.findall(text)) != 1:
        raise RunError(f"the datasheet needs exactly one block of {name} markers")
    block = "\n".join([f"<!-- {name}: generated by {generator} from {source}, do not edit -->", *lines,
                       f"<!-- end {name} -->"])
    return pattern.sub(lambda _: block, text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="folder of a signoff run, holding spec/")
    parser.add_argument("--label", default="", help="the run's name in captions and the table")
    parser.add_argument("--mismatch", default="build/mismatch", help="the folder that make mismatch writes")
    parser.add_argument("--samples", type=int, default=100)
    parser.add_argument("--supplies", default="3.0,3.3,3.6")
    parser.add_argument("--corners", default="tt,ss_cold", help="corners of the mismatch run, with commas between them")
    parser.add_argument("--config", default="signoff/eldstack.toml")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    parser.add_argument("--plots", default="doc/plots")
    args = parser.parse_args(argv)
    label = args.label or f"run in {args.run}"
    try:
        supplies = mismatch.read_supplies(args.supplies)
        corners = mismatch.read_corners(args.corners)
        datasheet = Path(args.datasheet)
        if not datasheet.is_file():
            raise RunError(f"{datasheet} is missing")
        data = gather(args.run, read_limits(args.config), args.mismatch, args.samples, supplies, corners)
        text = datasheet.read_text()
        text = replace_block(text, "characteristics", args.run, characteristics_block(data, label))
        text = replace_block(text, "mismatch", args.mismatch, mismatch_block(data["mismatch"]))
        text = replace_block(text, "curves", args.run, curves_block(data, label))
        plots = Path(args.plots)
        draw_supply(data, label, plots / "supply.png")
        draw_phase(data, label, plots / "phase.png")
        draw_loop(data, label, plots / "loop.png")
        draw_step(data, label, plots / "step.png")
        draw_duty(data, label, plots / "duty.png")
    except (RunError, measure.MeasureError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    datasheet.write_text(text)
    print(f"datasheet: wrote {datasheet} and the curves in {plots} from {args.run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
