"""Delay and slew of a thin-oxide inverter at the project's corners."""

import argparse
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sizing import spice

LENGTH_UM = 0.15
PMOS_RATIO = 2.5
WIDTHS_UM = (2.5, 5.0, 10.0, 20.0, 40.0)
LOADS_PF = (0.05, 0.1, 0.3, 0.6, 1.0)

RAMP_PS = 100.0
FIRST_EDGE_NS = 1.0
SECOND_EDGE_NS = 11.0
STOP_NS = 21.0
MAX_STEP_PS = 4.0
SETTLED = 0.05


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    temperature: float
    vdd: float

    @property
    def stage_supply(self):
        return self.vdd / 2


CORNERS = {
    corner.name: corner
    for corner in (
        Corner("tt", "tt", 27, 3.3),
        Corner("ss_hot", "ss", 85, 3.0),
        Corner("ff_cold", "ff", -40, 3.6),
        Corner("ss_cold", "ss", -40, 3.0),
    )
}

COLUMNS = (
    "corner", "section", "temp_c", "vdd_v", "vstage_v", "l_um", "wn_um", "wp_um", "cload_pf",
    "rise_delay_ps", "fall_delay_ps", "rise_slew_ps", "fall_slew_ps",
    "input_fall_slew_ps", "input_rise_slew_ps",
)


class EdgeError(ValueError):
    pass


@dataclass
class Edge:
    direction: str
    delay: float
    slew: float
    input_slew: float


def crossings(time_axis, values, level, direction):
    """Interpolated times where values cross level going up (+1) or down (-1)."""
    shifted = (values - level) * direction
    below = shifted[:-1] < 0
    above = shifted[1:] >= 0
    index = np.nonzero(below & above)[0]
    t0, t1 = time_axis[index], time_axis[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _single(times, what):
    if len(times) != 1:
        raise EdgeError(f"{what}: {len(times)} crossings where exactly one was expected")
    return float(times[0])


def _transition(time_axis, values, low, high, direction, what):
    """t10, t50 and t90 of the one transition in the window."""
    span = high - low
    middle = _single(crossings(time_axis, values, low + 0.5 * span, direction), f"{what} 50 %")
    if direction > 0:
        start_level, end_level = low + 0.1 * span, low + 0.9 * span
    else:
        start_level, end_level = low + 0.9 * span, low + 0.1 * span
    starts = crossings(time_axis, values, start_level, direction)
    ends = crossings(time_axis, values, end_level, direction)
    starts = starts[starts <= middle]
    ends = ends[ends >= middle]
    if len(starts) == 0 or len(ends) == 0:
        raise EdgeError(f"{what}: the edge does not reach 10 % and 90 %")
    return starts[-1], middle, ends[0]


def window_edge(time_axis, vin, vout, low, high):
    """One inverting transition: output edge against the input edge that caused it."""
    span = high - low
    begin, end = vout[0], vout[-1]
    for value, what in ((begin, "start"), (end, "end")):
        if min(abs(value - low), abs(value - high)) > SETTLED * span:
            raise EdgeError(f"output is not settled at the window {what} ({value:.4g} V)")
    if abs(end - begin) < 0.5 * span:
        raise EdgeError("output does not switch in the window")
    direction = 1 if end > begin else -1

    input_start, input_middle, input_end = _transition(time_axis, vin, low, high, -direction, "input")
    start, middle, finish = _transition(time_axis, vout, low, high, direction, "output")
    return Edge(
        direction="rise" if direction > 0 else "fall",
        delay=middle - input_middle,
        slew=finish - start,
        input_slew=input_end - input_start,
    )


def inverter_edges(time_axis, vin, vout, low, high, split):
    """Rise and fall edges of an inverter whose two transitions lie either side of split."""
    time_axis = np.asarray(time_axis, dtype=float)
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if not (time_axis[0] < split < time_axis[-1]):
        raise EdgeError("split time lies outside the waveform")

    edges = {}
    for part in (time_axis < split, time_axis >= split):
        edge = window_edge(time_axis[part], vin[part], vout[part], low, high)
        if edge.direction in edges:
            raise EdgeError(f"two {edge.direction} edges and no {'fall' if edge.direction == 'rise' else 'rise'}")
        edges[edge.direction] = edge
    return edges["rise"], edges["fall"]


def slower(rise, fall):
    """Worst of the two delays, with the edge it belongs to."""
    return ("rise", rise) if rise >= fall else ("fall", fall)


def _node_names(number):
    return f"a{number}", f"y{number}"


def build_deck(corner, widths=WIDTHS_UM, loads=LOADS_PF):
    """Every width and load gets its own driver, inverter and load in one deck.

    The inverter under test is driven by a copy of itself (fan-out of one),
    which in turn gets an ideal ramp, so the input edge has a realistic shape.
    """
    supply = corner.stage_supply
    ramp = RAMP_PS / 0.8
    first, second = FIRST_EDGE_NS * 1e3, SECOND_EDGE_NS * 1e3
    lines = [
        f"* inverter delay at {corner.name}",
        spice.library_line(corner.section),
        f".temp {corner.temperature}",
        "",
        f"vsup sup 0 {supply:.6g}",
        f"vin in 0 pwl(0 0 {first - ramp / 2:.6g}p 0 {first + ramp / 2:.6g}p {supply:.6g} "
        f"{second - ramp / 2:.6g}p {supply:.6g} {second + ramp / 2:.6g}p 0)",
        "",
    ]

    cases = []
    for wn in widths:
        wp = wn * PMOS_RATIO
        for load in loads:
            number = len(cases) + 1
            gate, out = _node_names(number)
            lines += [
                f"* wn {wn:g} um, load {load:g} pF",
                spice.mosfet(f"xdn{number}", gate, "in", "0", "0", "nfet_01v8", wn, LENGTH_UM),
                spice.mosfet(f"xdp{number}", gate, "in", "sup", "sup", "pfet_01v8", wp, LENGTH_UM),
                spice.mosfet(f"xn{number}", out, gate, "0", "0", "nfet_01v8", wn, LENGTH_UM),
                spice.mosfet(f"xp{number}", out, gate, "sup", "sup", "pfet_01v8", wp, LENGTH_UM),
                f"cl{number} {out} 0 {load:g}p",
            ]
            cases.append((number, wn, wp, load))

    names = [f"v({node})" for number, *_ in cases for node in _node_names(number)]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        "save " + " ".join(names),
        f"tran 1p {STOP_NS:g}n 0 {MAX_STEP_PS:g}p",
        "wrdata waves.txt " + " ".join(names),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), ["waves.txt"], cases


def table_rows(corner, cases, text):
    names = [f"v({node})" for number, *_ in cases for node in _node_names(number)]
    columns = spice.read_wrdata(text, names, f"{corner.name} waves.txt")
    time_axis = columns["scale"]
    if time_axis[-1] < 0.99 * STOP_NS * 1e-9 or np.any(np.diff(time_axis) <= 0):
        raise spice.SpiceError(f"{corner.name}: transient is incomplete or out of order")

    split = 0.5 * (FIRST_EDGE_NS + SECOND_EDGE_NS) * 1e-9
    rows = []
    for number, wn, wp, load in cases:
        gate, out = _node_names(number)
        try:
            rise, fall = inverter_edges(
                time_axis, columns[f"v({gate})"], columns[f"v({out})"], 0.0, corner.stage_supply, split
            )
        except EdgeError as error:
            raise spice.SpiceError(f"{corner.name} wn={wn:g} load={load:g} pF: {error}") from None
        rows.append({
            "corner": corner.name,
            "section": corner.section,
            "temp_c": corner.temperature,
            "vdd_v": corner.vdd,
            "vstage_v": corner.stage_supply,
            "l_um": LENGTH_UM,
            "wn_um": wn,
            "wp_um": wp,
            "cload_pf": load,
            "rise_delay_ps": rise.delay * 1e12,
            "fall_delay_ps": fall.delay * 1e12,
            "rise_slew_ps": rise.slew * 1e12,
            "fall_slew_ps": fall.slew * 1e12,
            "input_fall_slew_ps": rise.input_slew * 1e12,
            "input_rise_slew_ps": fall.input_slew * 1e12,
        })
    return rows


def generate(out_dir, workers=spice.DEFAULT_JOBS, names=None):
    corners = [CORNERS[name] for name in (names or CORNERS)]
    planned = []
    for corner in corners:
        deck, outputs, cases = build_deck(corner)
        planned.append((corner, cases, spice.Job(f"delay_{corner.name}", deck, outputs)))

    results = spice.run_all([job for *_, job in planned], workers)
    rows = []
    for (corner, cases, _), result in zip(planned, results):
        rows += table_rows(corner, cases, result.files["waves.txt"])
    path = Path(out_dir) / "inverter_delay.csv"
    spice.write_csv(rows, path, COLUMNS)
    return [path]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.delay", description=__doc__)
    parser.add_argument("--out", default="build/tables", help="output folder (default build/tables)")
    parser.add_argument("--jobs", type=int, default=spice.DEFAULT_JOBS, help="parallel ngspice runs, at most 4")
    parser.add_argument("--corner", action="append", choices=list(CORNERS), help="one corner (repeatable)")
    arguments = parser.parse_args(argv)

    start = time.monotonic()
    for path in generate(arguments.out, arguments.jobs, arguments.corner):
        print(f"wrote {path}")
    print(f"delay table took {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SpiceError as error:
        sys.exit(f"sizing: {error}")
