"""Spread of the chain's duty cycle and Vx error over the mismatch samples that `make mismatch` runs, by corner."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from runs import FOLDER, RunError, read_figures, read_values, runs, spread  # noqa: E402

DUTY_RANGE = (47.0, 53.0)  # the rows duty and duty_mismatch
DUTY_GOAL = (48.0, 52.0)  # the duty cycle that every sample must hold at the goal's corners, 3.0 to 3.6 V
DUTY_GOAL_CORNERS = ("tt", "ss_cold")
VX_ERROR_MAX = 5.0
VX_ERROR_SUPPLIES = (3.0, 3.6)
GOAL_COLUMN = f"outside_{DUTY_GOAL[0]:g}_{DUTY_GOAL[1]:g}"
CORNER = re.compile(r"[a-z][a-z0-9_]*")
WHERE = re.compile(r"(?P<corner>\S+)(?: vdd=(?P<vdd>\S+))? sample (?P<sample>\d+)")


@dataclass
class Line:
    figure: str
    corner: str
    vdd: float
    samples: int
    values: list
    missed: int
    outside_goal: int | None = None  # duty_pct only: samples with a side outside DUTY_GOAL


@dataclass
class Summary:
    folder: Path
    samples: int
    supplies: list
    corners: list
    lines: list = field(default_factory=list)
    failures: list = field(default_factory=list)
    extracted: set = field(default_factory=set)


def same(a, b):
    return abs(a - b) < 1e-9


def outside(values, bounds):
    return any(not bounds[0] <= value <= bounds[1] for value in values)


def summarize(spec, samples, supplies, corners):
    """Duty cycle of both sides at every supply, and Vx error at 3.0 and 3.6 V, over samples 1 to `samples`.

    One line for each corner and supply. signoff sim with --corner writes a duty_mismatch value for the samples
    of every corner that it names, so each sample run must have its own in values.csv.
    """
    spec = Path(spec)
    summary = Summary(spec.parent, samples, list(supplies), list(corners))
    try:
        chain = [run for run in runs(spec, "chain") if run.sample is not None]
        values = read_values(spec / "values.csv")
    except RunError as failure:
        summary.failures.append(str(failure))
        return summary

    # each sample run by its folder's corner and supply, as values.csv names them too
    found = {}
    for run in chain:
        text = FOLDER.fullmatch(run.folder.name)["vdd"]
        key = run.corner, run.sample, run.vdd
        if (run.corner not in corners or not 1 <= run.sample <= samples
                or not any(same(run.vdd, vdd) for vdd in supplies)):
            summary.failures.append(f"{run.folder.name}: a run outside samples 1 to {samples} at "
                                    f"{corners_text(corners)}, {supplies_text(supplies)}")
            continue
        if key in found:
            summary.failures.append(f"{run.folder.name}: a second run of {found[key][0].folder.name}")
            continue
        found[key] = run, text
    judged = set()
    for value in values:
        match = WHERE.fullmatch(value.where) if value.row == "duty_mismatch" else None
        if match:
            judged.add((match["corner"], int(match["sample"]), match["vdd"]))

    for corner in corners:
        for vdd in supplies:
            duty, error, duty_missed, goal_missed, error_missed, count = [], [], 0, 0, 0, 0
            for sample in range(1, samples + 1):
                where = f"{corner} sample {sample} at {vdd:.1f} V"
                if (corner, sample, vdd) not in found:
                    summary.failures.append(f"{where}: no run folder")
                    continue
                run, text = found[corner, sample, vdd]
                if (corner, sample, text) not in judged:
                    summary.failures.append(f"{where}: no duty_mismatch value in values.csv")
                try:
                    figures = read_figures(run.log, ["duty_pct", "vx_err_pct"])
                except RunError as failure:
                    summary.failures.append(f"{where}: {failure}")
                    continue
                if len(figures["duty_pct"]) != 2 or len(figures["vx_err_pct"]) != 1:
                    summary.failures.append(f"{where}: {len(figures['duty_pct'])} duty_pct and "
                                            f"{len(figures['vx_err_pct'])} vx_err_pct values")
                    continue
                count += 1
                summary.extracted.add(run.extracted)
                duty += figures["duty_pct"]
                duty_missed += outside(figures["duty_pct"], DUTY_RANGE)
                goal_missed += outside(figures["duty_pct"], DUTY_GOAL)
                error += figures["vx_err_pct"]
                error_missed += figures["vx_err_pct"][0] > VX_ERROR_MAX
            if count:
                summary.lines.append(Line("duty_pct", corner, vdd, count, duty, duty_missed, goal_missed))
                if any(same(vdd, wanted) for wanted in VX_ERROR_SUPPLIES):
                    summary.lines.append(Line("vx_err_pct", corner, vdd, count, error, error_missed))
    return summary


def words_text(words, unit=""):
    return (", ".join(words[:-1]) + " and " if len(words) > 1 else "") + words[-1] + unit


def supplies_text(supplies):
    return words_text([f"{vdd:.1f}" for vdd in supplies], " V")


def corners_text(corners):
    return words_text(list(corners))


def netlist_text(summary):
    if summary.extracted == {True}:
        return "extracted core"
    if summary.extracted == {False}:
        return "schematic"
    return "extracted core in some runs and schematic in others"


def write(summary, path):
    lines = [
        f"Chain at {corners_text(summary.corners)}, mismatch samples 1 to {summary.samples} at "
        f"{supplies_text(summary.supplies)}, from {summary.folder} ({netlist_text(summary)}, APR and setpoint as schematics)",
        f"Limits: duty_pct {DUTY_RANGE[0]:g} to {DUTY_RANGE[1]:g} % on each side, vx_err_pct at most {VX_ERROR_MAX:g} %; "
        "missed counts the samples outside them.",
        f"Goal: duty_pct {DUTY_GOAL[0]:g} to {DUTY_GOAL[1]:g} % on each side in every sample at "
        f"{corners_text(DUTY_GOAL_CORNERS)}, 3.0 to 3.6 V; {GOAL_COLUMN} counts the samples outside it.",
        "sigma is the sample standard deviation.",
        "",
        f"{'figure':<12}{'corner':<10}{'vdd_v':>6}{'samples':>9}{'values':>8}{'mean':>10}{'sigma':>10}{'min':>10}"
        f"{'max':>10}{'missed':>8}{GOAL_COLUMN:>15}",
    ]
    for line in summary.lines:
        head = f"{line.figure:<12}{line.corner:<10}{line.vdd:>6.1f}{line.samples:>9}"
        if len(line.values) < 2:
            lines.append(f"{head}{len(line.values):>8}  too few values for a spread")
            continue
        s = spread(line.values)
        goal = "-" if line.outside_goal is None else line.outside_goal
        lines.append(f"{head}{s.count:>8}{s.mean:>10.4f}{s.sigma:>10.4f}{s.least:>10.4f}{s.greatest:>10.4f}"
                     f"{line.missed:>8}{goal:>15}")
    lines += ["", f"Failed or missing runs: {len(summary.failures) or 'none'}"] + [f"  {failure}" for failure in summary.failures]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def read_supplies(text):
    """Supplies in volts from a comma list; ValueError if one is unreadable."""
    return [float(word) for word in text.split(",")]


def read_corners(text):
    """Corner names from a comma list; ValueError if one is not a corner name or comes twice."""
    corners = [word.strip() for word in text.split(",")]
    bad = [word for word in corners if not CORNER.fullmatch(word)]
    if bad:
        raise ValueError(f"unreadable corner {bad[0]!r}")
    if len(set(corners)) != len(corners):
        raise ValueError(f"a corner named twice in {text!r}")
    return corners


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the --out folder of the mismatch run")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--supplies", required=True, help="supplies in volts, with commas between them")
    parser.add_argument("--corners", required=True, help="corners, with commas between them")
    args = parser.parse_args(argv)
    try:
        supplies = read_supplies(args.supplies)
    except ValueError:
        parser.error(f"unreadable supplies {args.supplies!r}")
    try:
        corners = read_corners(args.corners)
    except ValueError as error:
        parser.error(str(error))
    if args.samples < 1:
        parser.error("--samples must be 1 or more")
    summary = summarize(Path(args.folder) / "spec", args.samples, supplies, corners)
    out = Path(args.folder) / "summary.txt"
    write(summary, out)
    print(out.read_text(), end="")
    return 1 if summary.failures or not summary.lines else 0


if __name__ == "__main__":
    sys.exit(main())
