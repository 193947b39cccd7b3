"""Spread of the chain's duty cycle and Vx error over the mismatch samples that `make mismatch` runs."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from runs import FOLDER, RunError, read_figures, read_values, runs, spread  # noqa: E402

DUTY_RANGE = (47.0, 53.0)
VX_ERROR_MAX = 5.0
VX_ERROR_SUPPLIES = (3.0, 3.6)
WHERE = re.compile(r"(?P<corner>\S+)(?: vdd=(?P<vdd>\S+))? sample (?P<sample>\d+)")


@dataclass
class Line:
    figure: str
    vdd: float
    samples: int
    values: list
    missed: int


@dataclass
class Summary:
    folder: Path
    samples: int
    supplies: list
    lines: list = field(default_factory=list)
    failures: list = field(default_factory=list)
    extracted: set = field(default_factory=set)


def same(a, b):
    return abs(a - b) < 1e-9


def summarize(spec, samples, supplies):
    """Duty cycle of both sides at every supply, and Vx error at 3.0 and 3.6 V, over samples 1 to `samples`."""
    spec = Path(spec)
    summary = Summary(spec.parent, samples, list(supplies))
    try:
        chain = [run for run in runs(spec, "chain") if run.sample is not None]
        values = read_values(spec / "values.csv")
    except RunError as failure:
        summary.failures.append(str(failure))
        return summary

    # each sample run by its folder's supply, as values.csv names it too
    found = {}
    for run in chain:
        text = FOLDER.fullmatch(run.folder.name)["vdd"]
        if run.corner != "tt" or run.sample > samples or not any(same(run.vdd, vdd) for vdd in supplies):
            summary.failures.append(f"{run.folder.name}: a run outside samples 1 to {samples} at tt, {supplies_text(supplies)}")
            continue
        found[run.sample, run.vdd] = run, text
    judged = set()
    for value in values:
        match = WHERE.fullmatch(value.where) if value.row == "duty_mismatch" else None
        if match:
            judged.add((int(match["sample"]), match["vdd"]))

    for vdd in supplies:
        duty, error, duty_missed, error_missed, count = [], [], 0, 0, 0
        for sample in range(1, samples + 1):
            where = f"sample {sample} at {vdd:.1f} V"
            if (sample, vdd) not in found:
                summary.failures.append(f"{where}: no run folder")
                continue
            run, text = found[sample, vdd]
            if (sample, text) not in judged:
                summary.failures.append(f"{where}: no duty_mismatch value in values.csv")
            try:
                figures = read_figures(run.log, ["duty_pct", "vx_err_pct"])
            except RunError as failure:
                summary.failures.append(f"{where}: {failure}")
                continue
            if len(figures["duty_pct"]) != 2 or len(figures["vx_err_pct"]) != 1:
                summary.failures.append(f"{where}: {len(figures['duty_pct'])} duty_pct and {len(figures['vx_err_pct'])} vx_err_pct values")
                continue
            count += 1
            summary.extracted.add(run.extracted)
            duty += figures["duty_pct"]
            duty_missed += any(not DUTY_RANGE[0] <= value <= DUTY_RANGE[1] for value in figures["duty_pct"])
            error += figures["vx_err_pct"]
            error_missed += figures["vx_err_pct"][0] > VX_ERROR_MAX
        if count:
            summary.lines.append(Line("duty_pct", vdd, count, duty, duty_missed))
            if any(same(vdd, wanted) for wanted in VX_ERROR_SUPPLIES):
                summary.lines.append(Line("vx_err_pct", vdd, count, error, error_missed))
    return summary


def supplies_text(supplies):
    words = [f"{vdd:.1f}" for vdd in supplies]
    return (", ".join(words[:-1]) + " and " if len(words) > 1 else "") + words[-1] + " V"


def netlist_text(summary):
    if summary.extracted == {True}:
        return "extracted core"
    if summary.extracted == {False}:
        return "schematic"
    return "extracted core in some runs and schematic in others"


def write(summary, path):
    lines = [
        f"Chain at tt, mismatch samples 1 to {summary.samples} at {supplies_text(summary.supplies)}, "
        f"from {summary.folder} ({netlist_text(summary)}, APR and setpoint as schematics)",
        f"Limits: duty_pct {DUTY_RANGE[0]:g} to {DUTY_RANGE[1]:g} % on each side, vx_err_pct at most {VX_ERROR_MAX:g} %. "
        "missed counts the samples outside them. sigma is the sample standard deviation.",
        "",
        f"{'figure':<12}{'vdd_v':>6}{'samples':>9}{'values':>8}{'mean':>10}{'sigma':>10}{'min':>10}{'max':>10}{'missed':>8}",
    ]
    for line in summary.lines:
        if len(line.values) < 2:
            lines.append(f"{line.figure:<12}{line.vdd:>6.1f}{line.samples:>9}{len(line.values):>8}  too few values for a spread")
            continue
        s = spread(line.values)
        lines.append(f"{line.figure:<12}{line.vdd:>6.1f}{line.samples:>9}{s.count:>8}{s.mean:>10.4f}{s.sigma:>10.4f}"
                     f"{s.least:>10.4f}{s.greatest:>10.4f}{line.missed:>8}")
    lines += ["", f"Failed or missing runs: {len(summary.failures) or 'none'}"] + [f"  {failure}" for failure in summary.failures]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the --out folder of the mismatch run")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--supplies", required=True, help="supplies in volts, with commas between them")
    args = parser.parse_args(argv)
    try:
        supplies = [float(text) for text in args.supplies.split(",")]
    except ValueError:
        parser.error(f"unreadable supplies {args.supplies!r}")
    summary = summarize(Path(args.folder) / "spec", args.samples, supplies)
    out = Path(args.folder) / "summary.txt"
    write(summary, out)
    print(out.read_text(), end="")
    return 1 if summary.failures or not summary.lines else 0


if __name__ == "__main__":
    sys.exit(main())
