"""Operating ranges and absolute maximum ratings from the runs of `make ranges`."""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from datasheet import COLOURS, replace_block, save  # noqa: E402
from runs import RunError, extracted, read_figures  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold")
NOMINAL_EMF = 0.9
NOMINAL_HZ = 1.9e9
BATTERY_TOP = 3.6  # top of the specified battery range
DEVICE_MAX = 1.95
SWING_MIN = 85.0
DUTY_RANGE = (47.0, 53.0)
CYCLES = 20
WINDOW_GOAL_DB = (-6.0, 3.0)
# each bench with the parameter that sets its battery and the folder of its runs under battery/
BATTERY_BENCHES = (("stress", "vdd", "vdd"), ("enable", "vdd", "vdd"), ("surge", "v_high", "surge"))
LOAD_EDGES = (1e-6, 2e-6)  # the load step's edges, as its post command gives them
SAME = 1e-9


class RangeError(RunError):
    pass


@dataclass
class Point:
    bench: str
    corner: str
    value: float  # the swept parameter of the run
    folder: Path
    figures: dict = field(default_factory=dict)
    error: str = ""

    def get(self, name):
        values = self.figures.get(name, [])
        if not values:
            raise RangeError(f"{self.folder}: no {name}")
        return values


# run folders

def parameters(deck):
    """Every .param of a deck, the last definition of each name winning, as ngspice takes them."""
    deck = Path(deck)
    if not deck.is_file():
        raise RangeError(f"{deck} is missing")
    found = {}
    for line in deck.read_text().splitlines():
        if re.match(r"\.param\b", line, re.I):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[6:]):
                found[name.lower()] = value
    return found


def parameter(folder, name):
    text = parameters(Path(folder) / "run.sp").get(name)
    if text is None:
        raise RangeError(f"{folder}/run.sp: no .param {name}")
    try:
        return float(text)
    except ValueError:
        raise RangeError(f"{folder}/run.sp: unreadable {name} {text!r}") from None


def corner_of(name, corners):
    """The corner that a run folder's name starts with; the longest wins, so ss_cold is not taken for ss."""
    matches = [corner for corner in corners if name == corner or name.startswith(corner + "_")]
    if not matches:
        raise RangeError(f"{name}: not a run at {', '.join(corners)}")
    return max(matches, key=len)


def read_post(folder):
    """The figures that the post script printed, each name with its values in order, and an error text.

    A run whose post failed or printed nothing gives no figures and the reason.
    """
    folder, log = Path(folder), Path(folder) / "post.log"
    if not log.is_file():
        return {}, f"{folder.name}: no post.log, so the run never finished"
    try:
        return read_figures(log), ""
    except RunError as error:
        lines = log.read_text().strip().splitlines()
        return {}, f"{folder.name}: {error}" + (f" ({lines[-1].strip()[:120]})" if lines else "")


def points(folder, bench, name, corners=CORNERS):
    """Every run of one bench under FOLDER/spec, with the value of the parameter `name` that it ran at."""
    path = Path(folder) / "spec" / bench
    if not path.is_dir():
        raise RangeError(f"{path} is missing")
    found = []
    for run in sorted(path.iterdir()):
        if not run.is_dir():
            continue
        figures, error = read_post(run)
        found.append(Point(bench, corner_of(run.name, corners), parameter(run, name), run, figures, error))
    if not found:
        raise RangeError(f"{path} holds no runs")
    return found


def missing(found, corners, values, what):
    """Texts for each corner and value of the grid that no run covers."""
    texts = []
    for corner in corners:
        for value in values:
            if not any(p.corner == corner and abs(p.value - value) < SAME * max(1.0, abs(value)) for p in found):
                texts.append(f"{what} at {corner}, {value:g}: no run")
    return texts


# judging a run

def works(point):
    """Full function: 20 cycles, swing of at least 85 % of Vx and a duty cycle within 47 to 53 % on both outputs."""
    if point.error:
        return False
    cycles, swing = point.get("cycles"), point.get("swing_pct")
    duty = point.figures.get("duty_pct", [])
    if len(cycles) != 2 or len(swing) != 2:
        raise RangeError(f"{point.folder}: expected two outputs, found {len(cycles)} cycles and {len(swing)} swings")
    return (all(c == CYCLES for c in cycles) and all(s >= SWING_MIN for s in swing)
            and len(duty) == 2 and all(DUTY_RANGE[0] <= d <= DUTY_RANGE[1] for d in duty))


def within(point):
    """Every drv1 and drv2 device at 1.95 V or less over the run."""
    return not point.error and point.get("vpeak")[0] <= DEVICE_MAX


def edge(found, nominal, downward, holds):
    """The farthest value from nominal, going one way, up to which the run at nominal and every run between hold.

    Returns that point (None when the nominal run fails) and the first point past it that fails (None when
    every run holds, so the edge lies beyond the grid).
    """
    side = [p for p in found if (p.value <= nominal * (1 + SAME) if downward else p.value >= nominal * (1 - SAME))]
    side.sort(key=lambda p: p.value, reverse=downward)
    if not side or abs(side[0].value - nominal) > SAME * nominal:
        raise RangeError(f"no run at the nominal {nominal:g}")
    last = None
    for point in side:
        if not holds(point):
            return last, point
        last = point
    return last, None


def db(emf):
    return 20 * math.log10(emf / NOMINAL_EMF)


# summaries

@dataclass
class Window:
    corner: str
    lowest: Point | None  # full function
    below: Point | None  # the first run under the lowest that failed
    top: Point | None  # full function with every device within limits
    highest: Point | None  # every device within limits
    above: Point | None


def level_windows(found, corners=CORNERS):
    windows = []
    for corner in corners:
        mine = [p for p in found if p.corner == corner]
        lowest, below = edge(mine, NOMINAL_EMF, True, works)
        top, _ = edge(mine, NOMINAL_EMF, False, lambda p: works(p) and within(p))
        highest, above = edge(mine, NOMINAL_EMF, False, within)
        windows.append(Window(corner, lowest, below, top, highest, above))
    return windows


def battery_limits(battery, corners):
    """The highest battery at each corner up to which stress, enable and surge all keep the devices within limits."""
    limits = []
    for corner in corners:
        values = sorted({round(p.value, 6) for p in battery if p.corner == corner and p.value >= BATTERY_TOP - SAME})
        if not values or abs(values[0] - BATTERY_TOP) > SAME:
            raise RangeError(f"no battery run at {corner}, {BATTERY_TOP:g} V")
        last, failed = None, None
        for value in values:
            runs = [p for p in battery if p.corner == corner and abs(p.value - value) < SAME]
            benches = {p.bench for p in runs}
            if benches != {bench for bench, _, _ in BATTERY_BENCHES} or not all(within(p) for p in runs):
                failed = value
                break
            last = value
        limits.append((corner, last, failed))
    return limits


def emf_text(point):
    return f"{point.value:.3f} V ({db(point.value):+.0f} dB)"


def window_cell(point, beyond, low):
    if point is None:
        return "none (nominal fails)"
    if beyond is None:
        return f"{emf_text(point)} or {'less' if low else 'more'}, {point.folder.name}"
    return f"{emf_text(point)}, {point.folder.name}"


def goal_text(window):
    lowest = window.lowest is not None and db(window.lowest.value) <= WINDOW_GOAL_DB[0] + 0.05
    highest = window.top is not None and db(window.top.value) >= WINDOW_GOAL_DB[1] - 0.05
    if lowest and highest:
        return "met"
    short = []
    if not lowest:
        short.append(f"low end short of {WINDOW_GOAL_DB[0]:+g} dB")
    if not highest:
        short.append(f"high end short of {WINDOW_GOAL_DB[1]:+g} dB")
    return ", ".join(short)


def side_range(values, digits):
    low, high = min(values), max(values)
    return f"{low:.{digits}f}" if abs(high - low) < 0.5 * 10 ** -digits else f"{low:.{digits}f} to {high:.{digits}f}"


def level_table(windows):
    lines = ["| Corner | Lowest EMF with full function | Highest EMF with every device at 1.95 V or less | "
             f"Goal {WINDOW_GOAL_DB[0]:+g} to {WINDOW_GOAL_DB[1]:+g} dB |", "|---|---|---|---|"]
    for w in windows:
        lines.append(f"| {w.corner} | {window_cell(w.lowest, w.below, True)} | {window_cell(w.highest, w.above, False)} "
                     f"| {goal_text(w)} |")
    return lines


def frequency_table(found, corners):
    lines = ["| Corner | Frequency (GHz) | Swing (%) | Duty cycle (%) | Supply current (mA) | Full function | Run |",
             "|---|---|---|---|---|---|---|"]
    for corner in corners:
        for point in sorted((p for p in found if p.corner == corner), key=lambda p: p.value):
            if point.error:
                lines.append(f"| {corner} | {point.value / 1e9:.2f} | – | – | – | run failed | {point.folder.name} |")
                continue
            duty = point.figures.get("duty_pct", [])
            lines.append(f"| {corner} | {point.value / 1e9:.2f} | {min(point.get('swing_pct')):.1f} | "
                         f"{side_range(duty, 2) if duty else '–'} | {point.get('idd_ma')[0]:.2f} | "
                         f"{'yes' if works(point) else 'no'} | {point.folder.name} |")
    return lines


LOAD_FIGURES = [("dip_mv", "Dip (mV)", 1), ("dip_settle_ns", "Settled to 1 mV (ns)", 0),
                ("dip_overshoot_mv", "Overshoot (mV)", 1), ("rise_mv", "Rise at release (mV)", 1),
                ("rise_settle_ns", "Settled to 1 mV (ns)", 0), ("rise_overshoot_mv", "Overshoot (mV)", 1),
                ("load_offset_mv", "Vx under load (mV)", 1)]


def load_table(found, corners):
    lines = ["| Corner | " + " | ".join(title for _, title, _ in LOAD_FIGURES) + " | Run |",
             "|---|" + "---|" * len(LOAD_FIGURES) + "---|"]
    for corner in corners:
        for point in (p for p in found if p.corner == corner):
            if point.error:
                lines.append(f"| {corner} | " + " | ".join("–" for _ in LOAD_FIGURES) + f" | {point.folder.name}, failed |")
                continue
            cells = [f"{point.get(name)[0]:.{digits}f}" for name, _, digits in LOAD_FIGURES]
            lines.append(f"| {corner} | " + " | ".join(cells) + f" | {point.folder.name} |")
    return lines


def battery_table(battery, limits):
    lines = ["| Corner | Battery (V) | stress (V) | enable (V) | surge, 3.0 V to the battery (V) |", "|---|---|---|---|---|"]
    for corner, _, _ in limits:
        for value in sorted({round(p.value, 6) for p in battery if p.corner == corner}):
            cells = []
            for bench, _, _ in BATTERY_BENCHES:
                runs = [p for p in battery if p.corner == corner and p.bench == bench and abs(p.value - value) < SAME]
                if not runs:
                    cells.append("not run")
                elif runs[0].error:
                    cells.append("failed")
                else:
                    mark = "" if within(runs[0]) else " (over)"
                    cells.append(f"{runs[0].get('vpeak')[0]:.3f}{mark}")
            lines.append(f"| {corner} | {value:.2f} | " + " | ".join(cells) + " |")
    lines += ["", "| Corner | Highest battery with every device at 1.95 V or less | First battery over |", "|---|---|---|"]
    for corner, last, failed in limits:
        lines.append(f"| {corner} | {'none' if last is None else f'{last:.2f} V'} | "
                     f"{'none in the runs' if failed is None else f'{failed:.2f} V'} |")
    return lines


@dataclass
class Ranges:
    folder: Path
    corners: list
    battery_corners: list
    level: list = field(default_factory=list)
    frequency: list = field(default_factory=list)
    load: list = field(default_factory=list)
    battery: list = field(default_factory=list)
    failures: list = field(default_factory=list)


def gather(folder, corners, battery_corners, levels, frequencies, batteries):
    """Every range run under folder, and what failed or is missing against the grid that was asked for."""
    folder = Path(folder)
    found = Ranges(folder, list(corners), list(battery_corners))
    groups = [("level", lambda: points(folder / "level", "level", "emf", corners), levels),
              ("frequency", lambda: points(folder / "frequency", "level", "freq", corners), frequencies),
              ("load", lambda: points(folder / "loadstep", "loadstep", "vdd", corners), None)]
    groups += [("battery", lambda bench=bench, name=name, part=part:
                 points(folder / "battery" / part, bench, name, battery_corners), batteries)
               for bench, name, part in BATTERY_BENCHES]
    for attribute, read, grid in groups:
        try:
            runs = read()
        except RangeError as error:
            found.failures.append(str(error))
            continue
        getattr(found, attribute).extend(runs)
        if grid is None:
            found.failures += [f"{runs[0].bench} at {corner}: no run" for corner in corners
                               if not any(p.corner == corner for p in runs)]
        else:
            found.failures += missing(runs, found.battery_corners if attribute == "battery" else corners, grid,
                                      runs[0].bench)
    for point in found.level + found.frequency + found.load + found.battery:
        if point.error:
            found.failures.append(f"{point.bench}: {point.error}")
    return found


def attempt(ranges, what, make):
    """What make() returns, or None with the reason added to the failures."""
    try:
        return make()
    except RangeError as error:
        ranges.failures.append(f"{what}: {error}")
        return None


def section(title, text, table):
    lines = [f"## {title}", "", text, ""]
    return lines + (table if table is not None else ["Not available, see the failed or missing runs."]) + [""]


def summary_lines(ranges):
    windows = attempt(ranges, "level window", lambda: level_windows(ranges.level, ranges.corners))
    limits = attempt(ranges, "battery", lambda: battery_limits(ranges.battery, ranges.battery_corners))
    lines = [f"# Ranges from {ranges.folder}", ""]
    lines += section("Carrier level",
                     "The level testbench at 1.9 GHz, carrier started at once from idle. Full function is 20 cycles, "
                     f"at least {SWING_MIN:g} % swing and a duty cycle of {DUTY_RANGE[0]:g} to {DUTY_RANGE[1]:g} % on "
                     "both outputs, at the EMF given and every EMF run between it and 0.9 V. Each figure names its "
                     "run folder.", windows and level_table(windows))
    lines += section("Carrier frequency", "The level testbench at 0.9 V peak EMF.",
                     attempt(ranges, "frequency", lambda: frequency_table(ranges.frequency, ranges.corners)))
    lines += section("Load step", "300 uA drawn out of vx with 1 ns edges at 1 us and released at 2 us, carrier "
                     "running. Figures of the 20-period running mean of Vx.",
                     attempt(ranges, "load step", lambda: load_table(ranges.load, ranges.corners)))
    lines += section("Battery above the range", "Peak drv1 or drv2 device voltage of each testbench.",
                     limits and battery_table(ranges.battery, limits))
    lines += ["## Failed or missing runs", ""]
    lines += [f"- {failure}" for failure in ranges.failures] if ranges.failures else ["None."]
    return lines, windows, limits


# datasheet

def netlist_text(ranges):
    """Which core the runs simulated: every run must say the same."""
    kinds = {extracted(p.folder) for p in ranges.level + ranges.frequency + ranges.load + ranges.battery}
    if len(kinds) != 1:
        raise RangeError("some range runs simulated the extracted core and some the schematic")
    return "extracted core" if kinds.pop() else "schematic of core"


def operating_block(ranges, windows, limits, label):
    lines = [f"From {label}, on the {netlist_text(ranges)} with the APR and the setpoint as schematics. Full function means 20 cycles, at least {SWING_MIN:g} % swing and a duty "
             f"cycle of {DUTY_RANGE[0]:g} to {DUTY_RANGE[1]:g} % on both outputs. The carrier level was run in 1 dB "
             "steps, and a window holds every step between its ends and the nominal 0.9 V. Each figure names its run.",
             "", "**Operating range**", "",
             "| Parameter | Corner | Min | Max | Run |", "|---|---|---|---|---|"]
    for w in windows:
        low = "–" if w.lowest is None else emf_text(w.lowest)
        high = "–" if w.top is None else emf_text(w.top)
        runs = ", ".join(p.folder.name for p in (w.lowest, w.top) if p is not None) or "nominal run fails"
        lines.append(f"| Carrier EMF, peak per side, full function, devices at 1.95 V or less | {w.corner} | {low} | "
                     f"{high} | {runs} |")
    for corner in ranges.corners:
        mine = sorted((p for p in ranges.frequency if p.corner == corner), key=lambda p: p.value)
        working = [p for p in mine if works(p)]
        if working:
            lines.append(f"| Carrier frequency, full function | {corner} | {working[0].value / 1e9:.2f} GHz | "
                         f"{working[-1].value / 1e9:.2f} GHz | {working[0].folder.name}, {working[-1].folder.name} |")
        else:
            lines.append(f"| Carrier frequency, full function | {corner} | – | – | none of the runs works |")
    lines += ["", "**Absolute maximum ratings**", "",
              "| Parameter | Corner | Max | Run |", "|---|---|---|---|"]
    for w in windows:
        high = "–" if w.highest is None else emf_text(w.highest)
        run = w.highest.folder.name if w.highest else "nominal run over"
        lines.append(f"| Carrier EMF, peak per side, every device at 1.95 V or less | {w.corner} | {high} | {run} |")
    for corner, last, failed in limits:
        runs = "none holds" if last is None else ", ".join(
            f"{p.bench} {p.folder.name}" for p in ranges.battery if p.corner == corner and abs(p.value - last) < SAME)
        lines.append(f"| Battery, stress, enable and surge at 1.95 V or less | {corner} | "
                     f"{'–' if last is None else f'{last:.2f} V'} | {runs} |")
    return lines


def draw_sweep(found, corners, x, third):
    """Smallest swing, duty cycle of each output and a third figure against a swept parameter, one line a corner."""
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 7.2), sharex=True)
    for corner in corners:
        mine = sorted((p for p in found if p.corner == corner and not p.error), key=lambda p: p.value)
        colour = COLOURS.get(corner)
        axes[0].plot([x(p) for p in mine], [min(p.get("swing_pct")) for p in mine], "o-", color=colour, label=corner)
        duty = [(x(p), d) for p in mine for d in p.figures.get("duty_pct", [])]
        axes[1].plot([d[0] for d in duty], [d[1] for d in duty], "o", color=colour)
        axes[2].plot([x(p) for p in mine], [p.get(third)[0] for p in mine], "o-", color=colour)
    axes[0].axhline(SWING_MIN, color="k", lw=0.8, ls="--")
    axes[1].axhspan(*DUTY_RANGE, color="0.9")
    axes[0].set_ylabel("Swing (%)")
    axes[1].set_ylabel("Duty cycle (%)")
    axes[0].legend(fontsize=8)
    return figure, axes


def draw_level(ranges, path):
    figure, axes = draw_sweep(ranges.level, ranges.corners, lambda p: db(p.value), "vpeak")
    axes[2].axhline(DEVICE_MAX, color="k", lw=0.8, ls="--")
    axes[2].set_ylabel("Peak device (V)")
    axes[2].set_xlabel("Carrier EMF against 0.9 V peak (dB)")
    axes[0].set_title("Carrier level, level testbench", fontsize=9)
    save(figure, axes, path)


def draw_frequency(ranges, path):
    figure, axes = draw_sweep(ranges.frequency, ranges.corners, lambda p: p.value / 1e9, "idd_ma")
    axes[2].set_ylabel("Supply current (mA)")
    axes[2].set_xlabel("Carrier frequency (GHz)")
    axes[0].set_title("Carrier frequency, level testbench at 0.9 V EMF", fontsize=9)
    save(figure, axes, path)


def draw_load(ranges, path, periods=20):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for point in ranges.load:
        if point.error:
            continue
        w = measure.read_table(point.folder / "loadstep.dat", ["v(vx)"])
        ends, means = measure.running_mean(w["time"], w["v(vx)"], w["time"][0], w["time"][-1],
                                           periods / NOMINAL_HZ, 1 / (8 * NOMINAL_HZ))
        before = means[ends <= LOAD_EDGES[0]][-1]
        shown = ends >= LOAD_EDGES[0] - 0.2e-6
        axes.plot(1e6 * ends[shown], 1e3 * (means[shown] - before), color=COLOURS.get(point.corner), label=point.corner)
    for at in LOAD_EDGES:
        axes.axvline(1e6 * at, color="k", lw=0.6, ls=":")
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("20-period mean of Vx (mV)")
    axes.legend(fontsize=8)
    axes.set_title("300 uA out of vx from 1 to 2 us, carrier running, from the mean before the step", fontsize=9)
    save(figure, [axes], path)


def curves_block(label):
    figures = [("level.png", "Carrier level", f"Smallest swing of the two outputs, duty cycle of each and the peak "
                f"device voltage against the carrier EMF at the four corners, level testbench, {label}."),
               ("frequency.png", "Carrier frequency", f"Smallest swing, duty cycle of each output and supply current "
                f"against the carrier frequency at the four corners, level testbench at 0.9 V EMF, {label}."),
               ("loadstep.png", "Load step", f"20-period mean of Vx through a 300 uA load step out of vx with the "
                f"carrier running, at the four corners, loadstep testbench, {label}.")]
    lines = []
    for name, alt, caption in figures:
        lines += [f"![{alt}](plots/{name})", "", f"*{caption}*", ""]
    return lines[:-1]


def numbers(text):
    try:
        return [float(word) for word in text.split(",")]
    except ValueError:
        raise RangeError(f"unreadable list {text!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the folder that make ranges writes")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--battery-corners", default="ss_cold,ff_cold")
    parser.add_argument("--levels", required=True, help="the EMFs run, with commas between them")
    parser.add_argument("--frequencies", required=True)
    parser.add_argument("--batteries", required=True)
    parser.add_argument("--datasheet", help="write the ranges blocks of this datasheet and its curves")
    parser.add_argument("--plots", default="doc/plots")
    parser.add_argument("--label", default="")
    args = parser.parse_args(argv)
    label = args.label or f"`make ranges` in {args.folder}"
    try:
        ranges = gather(args.folder, args.corners.split(","), args.battery_corners.split(","),
                        numbers(args.levels), numbers(args.frequencies), numbers(args.batteries))
        lines, windows, limits = summary_lines(ranges)
        summary = Path(args.folder) / "summary.md"
        summary.write_text("\n".join(lines) + "\n")
        print("\n".join(lines))
        if args.datasheet:
            datasheet = Path(args.datasheet)
            if not datasheet.is_file():
                raise RangeError(f"{datasheet} is missing")
            if ranges.failures:
                raise RangeError(f"{len(ranges.failures)} range runs failed or are missing, see the summary")
            generator = "doc/plots/ranges.py"
            text = replace_block(datasheet.read_text(), "ranges", args.folder,
                                 operating_block(ranges, windows, limits, label), generator)
            text = replace_block(text, "range curves", args.folder, curves_block(label), generator)
            plots = Path(args.plots)
            draw_level(ranges, plots / "level.png")
            draw_frequency(ranges, plots / "frequency.png")
            draw_load(ranges, plots / "loadstep.png")
            datasheet.write_text(text)
    except (RunError, measure.MeasureError) as error:
        print(f"ranges: {error}", file=sys.stderr)
        return 1
    return 1 if ranges.failures else 0


if __name__ == "__main__":
    sys.exit(main())
