"""Figures of the Eldstack testbenches, read from the tables that the decks write."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

CARRIER_DECK = Path(__file__).with_name("carrier.spice")


class MeasureError(Exception):
    pass


def default_frequency(deck=CARRIER_DECK):
    """The carrier frequency that the carrier deck sets when a run gives none."""
    deck = Path(deck)
    if not deck.is_file():
        raise MeasureError(f"{deck} is missing")
    match = re.search(r"^\.param\b.*?\bfreq\s*=\s*(\S+)", deck.read_text(), re.M | re.I)
    if not match:
        raise MeasureError(f"{deck}: no .param freq")
    return positive_frequency(match[1], deck)


def run_frequency(environ=os.environ, deck=CARRIER_DECK):
    """The carrier frequency of a run: the freq parameter that signoff passes, else the deck's default."""
    text = environ.get("SIGNOFF_FREQ")
    if text is None:
        return default_frequency(deck)
    return positive_frequency(text, "SIGNOFF_FREQ")


def positive_frequency(text, source):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{source}: unreadable carrier frequency {text!r}") from None
    if not (np.isfinite(value) and value > 0):
        raise MeasureError(f"{source}: carrier frequency {text!r} is not a positive number")
    return value


CARRIER_HZ = default_frequency()


# reading

def read_table(path, columns):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    return read_columns(path, columns, ("time", "frequency"), least=2)


def read_columns(path, columns, scales, least):
    """Named columns of a wrdata file whose first column is one of scales and never goes backwards."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names or names[0] not in scales:
        raise MeasureError(f"{path}: no header line of vector names")
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable line {line.strip()[:60]!r}") from None
        if len(row) != len(names):
            raise MeasureError(f"{path}:{number}: {len(row)} values for {len(names)} columns")
        rows.append(row)
    if len(rows) < least:
        raise MeasureError(f"{path}: fewer than {least} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: the scale column goes backwards")
    table = {name: data[:, names.index(name)] for name in columns}
    table[names[0]] = data[:, 0]
    return table


def read_peaks(path, kind="peak"):
    """The lines 'KIND NAME VALUE' of a run log, as a dict."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    peaks = {}
    for line in path.read_text().split("\n"):
        if not line.startswith(kind + " "):
            continue
        words = line.split()
        if len(words) != 3:
            raise MeasureError(f"{path}: unreadable line {line.strip()!r}")
        try:
            peaks[words[1]] = float(words[2])
        except ValueError:
            raise MeasureError(f"{path}: unreadable line {line.strip()!r}") from None
    if not peaks:
        raise MeasureError(f"{path}: no {kind} lines")
    return peaks


# waveform arithmetic

def crossings(time, value, level, edge):
    """Interpolated times at which value crosses level upward ('rise') or downward ('fall')."""
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(edge)
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def clip(time, value, start, stop):
    """The waveform on [start, stop], with interpolated end points."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return t, v


def mean(time, value, start, stop):
    t, v = clip(time, value, start, stop)
    return np.trapezoid(v, t) / (stop - start)


def high_fraction(time, value, level, start, stop):
    """Share of [start, stop] during which value is above level, with interpolated edges."""
    t, v = clip(time, value, start, stop)
    d = v - level
    high = 0.0
    for i in range(len(t) - 1):
        a, b, dt = d[i], d[i + 1], t[i + 1] - t[i]
        if a >= 0 and b >= 0:
            high += dt
        elif a > 0 > b or a < 0 < b:
            share = a / (a - b)
            high += dt * (share if a > 0 else 1 - share)
    return high / (stop - start)


def duty_pct(time, value, level, start, stop):
    """High time of value over level, as a share of whole periods from its first rising edge in the window."""
    rises = crossings(time, value, level, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    if len(rises) < 2:
        raise MeasureError("fewer than two rising edges in the window, so no whole period to take a duty cycle over")
    falls = crossings(time, value, level, "fall")
    if not np.any((falls > rises[0]) & (falls < rises[-1])):
        raise MeasureError("no falling edge between the rising edges of the window")
    return 100.0 * high_fraction(time, value, level, rises[0], rises[-1])


def cycles(time, value, low, high, start, stop):
    """Full swings from below low to above high that end inside (start, stop].

    A swing that left low before the window and reaches high inside it counts, so a window that opens
    on a rising edge still holds every period. One that was already above high at the start does not.
    """
    _, v = clip(time, value, start, stop)
    earlier = np.append(value[time < start], v[0])
    outside = earlier[(earlier < low) | (earlier > high)]
    armed = bool(len(outside) and outside[-1] < low)
    count = 0
    for vi in v[1:]:
        if vi < low:
            armed = True
        elif vi > high and armed:
            count += 1
            armed = False
    return count


def edge_times(time, value, low, high, start, stop):
    """Rise and fall times between the levels low and high, of every edge that lies wholly inside [start, stop].

    A rise runs from the last upward crossing of low to the upward crossing of high that follows it, and a
    fall from the last downward crossing of high to the downward crossing of low.
    """
    if not low < high:
        raise MeasureError(f"edge levels {low:g} and {high:g} V are not in order")
    times = {}
    for edge, first, second in (("rise", low, high), ("fall", high, low)):
        starts = crossings(time, value, first, edge)
        ends = crossings(time, value, second, edge)
        found, previous = [], start
        for end in ends[(ends >= start) & (ends <= stop)]:
            before = starts[(starts >= previous) & (starts < end)]
            if len(before):
                found.append(end - before[-1])
            previous = end
        if not found:
            raise MeasureError(f"no whole {edge} from {first:g} to {second:g} V in the window")
        times[edge] = np.array(found)
    return times["rise"], times["fall"]


def swing_pct(time, value, reference, start, stop, period):
    """Smallest peak-to-peak of value in any whole period of the window, as a share of reference."""
    if reference <= 0:
        raise MeasureError(f"reference {reference:g} V is not positive")
    periods = int(round((stop - start) / period))
    if periods < 1:
        raise MeasureError("the window holds no whole period")
    spans = []
    for n in range(periods):
        t, v = clip(time, value, start + n * period, start + (n + 1) * period)
        spans.append(v.max() - v.min())
    return 100.0 * min(spans) / reference


def error_pct(value, target):
    """Size of the error of value against target, in percent: a low and a high value count alike."""
    if target == 0:
        raise MeasureError("the target is zero")
    return abs(100.0 * (value / target - 1.0))


def last_window(time, period, count, before=0.0):
    """The last whole `count` periods of the run, ending `before` seconds ahead of its end."""
    stop = time[-1] - before
    start = stop - count * period
    if start < time[0]:
        raise MeasureError(f"the run is shorter than {count} periods")
    return start, stop


def integral_at(time, value, at):
    """Trapezoid integral of value from the run's start to each time in at, exact between samples."""
    total = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    index = np.clip(np.searchsorted(time, at, side="right") - 1, 0, len(time) - 2)
    return total[index] + (at - time[index]) * (value[index] + np.interp(at, time, value)) / 2


def running_mean(time, value, start, stop, span, step):
    """Means of value over windows of length span, the first starting at start and each next one step later, up to stop.

    Returns the window ends and the means.
    """
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    count = int(np.floor((stop - start - span) / step + 1e-6)) + 1
    if count < 1:
        raise MeasureError(f"{stop - start:.4g} s from {start:.4g} s holds no window of {span:.4g} s")
    ends = start + span + step * np.arange(count)
    return ends, (integral_at(time, value, ends) - integral_at(time, value, ends - span)) / span


def carrier_means(time, value, start, stop, periods, hz=CARRIER_HZ):
    """Running means over `periods` whole carrier periods, the window moved an eighth of a period at a time."""
    return running_mean(time, value, start, stop, periods / hz, 1 / (8 * hz))[1]


def vx_range(time, vx, vdd, start, stop, periods, hz=CARRIER_HZ):
    """Largest excursions of the running mean of Vx over `periods` carrier periods from Vdd/2, in percent.

    Vdd is the running mean of the supply over the same window. Returns the larger excursion and the
    ones above and below, each as a size that is zero when Vx never goes that way.
    """
    vx_means = carrier_means(time, vx, start, stop, periods, hz)
    vdd_means = carrier_means(time, vdd, start, stop, periods, hz)
    if np.any(vdd_means <= 0):
        raise MeasureError(f"the supply averages {vdd_means.min():.3g} V over a window, not a positive voltage")
    excursion = 100 * (2 * vx_means / vdd_means - 1)
    high, low = max(0.0, excursion.max()), max(0.0, -excursion.min())
    return [("vx_range_pct", max(high, low)), ("vx_high_pct", high), ("vx_low_pct", low)]


def loop_figures(frequency, real, imaginary):
    """DC gain, unity-gain frequency and phase margin of a loop gain T(f), negative feedback meaning T(0) > 0."""
    t = real + 1j * imaginary
    magnitude = np.abs(t)
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below unity at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError("the loop gain never falls below unity")
    k = below[0]
    x0, x1 = np.log10(frequency[k - 1]), np.log10(frequency[k])
    y0, y1 = np.log10(magnitude[k - 1]), np.log10(magnitude[k])
    ugf = 10 ** (x0 + (0 - y0) * (x1 - x0) / (y1 - y0))
    phase = np.degrees(np.unwrap(np.angle(t)))
    if abs(phase[0]) > 45:
        raise MeasureError(f"the loop gain's phase is {phase[0]:.0f} deg at the lowest frequency, so the loop is not negative feedback")
    phase_at_ugf = np.interp(np.log10(ugf), np.log10(frequency), phase)
    return 20 * np.log10(magnitude[0]), ugf, 180.0 + phase_at_ugf


# benches

def chain(folder, periods, hz=CARRIER_HZ):
    cols = ["v(out_p)", "v(out_n)", "v(vx)", "v(vdd)", "i(vsup)", "ipass"]
    w = read_table(folder / "chain.dat", cols)
    time, period = w["time"], 1 / hz
    start, stop = last_window(time, period, periods)
    before = last_window(time, period, periods, before=periods * period)
    vx = mean(time, w["v(vx)"], start, stop)
    vdd = mean(time, w["v(vdd)"], start, stop)
    figures = {
        "vx_v": vx,
        "vx_err_pct": error_pct(vx, vdd / 2),
        "vx_drift_mv": 1e3 * (vx - mean(time, w["v(vx)"], *before)),
        "vx_overshoot_mv": 1e3 * (w["v(vx)"].max() - vx),
        "vx_sag_mv": 1e3 * (vx - w["v(vx)"].min()),
        "ipass_ma": 1e3 * mean(time, w["ipass"], start, stop),
        "idd_ma": -1e3 * mean(time, w["i(vsup)"], start, stop),
    }
    out = []
    for side in ("out_p", "out_n"):
        out += output_figures(time, w[f"v({side})"], vx, start, stop, period)
    return list(figures.items()) + out


def output_figures(time, v, vx, start, stop, period, whole=True):
    """Swing, cycles, duty cycle and slowest edges of one output over the window.

    With whole False, an output that makes no whole period or edge gives its swing and cycles alone,
    because a weak carrier's missing edges are a figure of the run there and not an error.
    """
    figures = [("swing_pct", swing_pct(time, v, vx, start, stop, period)),
               ("cycles", cycles(time, v, 0.3 * vx, 0.7 * vx, start, stop))]
    try:
        figures.append(("duty_pct", duty_pct(time, v, vx / 2, start, stop)))
        rise, fall = edge_times(time, v, 0.2 * vx, 0.8 * vx, start, stop)
    except MeasureError:
        if whole:
            raise
        return figures
    return figures + [("rise_ps", 1e12 * rise.max()), ("fall_ps", 1e12 * fall.max())]


def level(folder, periods, hz=CARRIER_HZ):
    """Swing and cycles of both outputs, their duty cycle and edges where they exist, and the device peaks."""
    peaks, where = peak(folder)
    w = read_table(folder / "chain.dat", ["v(out_p)", "v(out_n)", "v(vx)", "v(vdd)", "i(vsup)"])
    time, period = w["time"], 1 / hz
    start, stop = last_window(time, period, periods)
    vx = mean(time, w["v(vx)"], start, stop)
    figures = [("vx_v", vx), ("idd_ma", -1e3 * mean(time, w["i(vsup)"], start, stop))]
    for side in ("out_p", "out_n"):
        figures += output_figures(time, w[f"v({side})"], vx, start, stop, period, whole=False)
    return figures + peaks, where


def ratio(folder, periods, hz=CARRIER_HZ):
    """Supply current of the stack against I1 + I2 of the reference core, whose vx is held at vdd/2."""
    w = read_table(folder / "ratio.dat", ["i(vsup)", "i(vsup_ref)", "i(vvx_ref)"])
    time, period = w["time"], 1 / hz
    start, stop = last_window(time, period, periods)
    idd = -mean(time, w["i(vsup)"], start, stop)
    first, second = stage_currents(time, w["i(vsup_ref)"], w["i(vvx_ref)"], start, stop)
    if not (first > 0 and second > 0):
        raise MeasureError(f"the reference stages draw {first * 1e3:.3g} and {second * 1e3:.3g} mA, not both positive")
    iref = first + second
    return [("idd_ma", 1e3 * idd), ("iref_ma", 1e3 * iref), ("ratio_pct", 100 * idd / iref),
            ("i1_ref_ma", 1e3 * first), ("i2_ref_ma", 1e3 * second), ("margin_ma", 1e3 * (0.80 * iref - idd))]


def idle(folder, span=1e-6):
    """Supply current over the last `span` of a run with the carrier stopped, and how far it moved from the span before."""
    w = read_table(folder / "idle.dat", ["i(vsup)"])
    time = w["time"]
    stop = time[-1]
    if stop - 2 * span < time[0]:
        raise MeasureError(f"the run is shorter than two windows of {span:g} s")
    idd = -mean(time, w["i(vsup)"], stop - span, stop)
    before = -mean(time, w["i(vsup)"], stop - 2 * span, stop - span)
    if idd <= 0:
        raise MeasureError(f"the supply delivers {idd * 1e3:.3g} mA, not a positive current")
    return [("idd_ma", 1e3 * idd), ("idd_drift_ua", 1e6 * (idd - before))]


def csc(folder, periods, hz=CARRIER_HZ):
    """Free stack point of core alone: mean Vx over the mean supply at its pin."""
    w = read_table(folder / "csc.dat", ["v(vx)", "v(vdd)"])
    time, period = w["time"], 1 / hz
    start, stop = last_window(time, period, periods)
    before = last_window(time, period, periods, before=periods * period)
    vx = mean(time, w["v(vx)"], start, stop)
    vdd = mean(time, w["v(vdd)"], start, stop)
    if vdd <= 0:
        raise MeasureError(f"the supply averages {vdd:.3g} V, not a positive voltage")
    return [("vx_ratio_pct", 100 * vx / vdd), ("vx_drift_mv", 1e3 * (vx - mean(time, w["v(vx)"], *before)))]


def peak(folder):
    """Largest drv1 or drv2 device voltage, and the largest forward bias of drv1's p-well on its deep n-well."""
    peaks = read_peaks(folder / "run.log")
    wells = read_peaks(folder / "run.log", "well")
    name = max(peaks, key=peaks.get)
    return [("vpeak", peaks[name]), ("vwell", max(wells.values()))], f"largest device voltage across {name}"


def stress(folder, periods, hz=CARRIER_HZ):
    """Peaks over the run, how far the running mean of Vx strays from Vdd/2, and the least running mean of the pass current."""
    figures, where = peak(folder)
    w = read_table(folder / "stress.dat", ["v(vx)", "v(vdd)", "ipass"])
    time = w["time"]
    figures += vx_range(time, w["v(vx)"], w["v(vdd)"], time[0], time[-1], periods, hz)
    ipass = carrier_means(time, w["ipass"], time[0], time[-1], periods, hz)
    return figures + [("ipass_min_ma", 1e3 * ipass.min())], where


def regulating(time, vdd, en, hdr, drive=1.5):
    """The stretch from the header closing to en falling, where the stack runs and the APR holds Vx.

    The header counts as closed once its gate is `drive` volts below vdd, the drive it has at hdr = vdd/2
    on a 3.0 V battery. It starts to conduct near 1.05 V, and by 1.5 V Vx is back within 0.1 % of Vdd/2
    at ss_cold on either battery. The last such closing before en first falls through vdd/2 is taken.
    """
    en_falls = crossings(time, en - vdd / 2, 0.0, "fall")
    if len(en_falls) == 0:
        raise MeasureError("en never falls through vdd/2 in the run")
    stop = en_falls[0]
    closings = crossings(time, vdd - hdr, drive, "rise")
    closings = closings[closings < stop]
    if len(closings) == 0:
        raise MeasureError(f"hdr never falls {drive:g} V below vdd before en falls, so the header never closes")
    start = closings[-1]
    inside = (time >= start) & (time < stop)
    if np.any(en[inside] < vdd[inside] / 2):
        raise MeasureError("en is low between the header closing and its fall")
    return start, stop


def enable(folder, periods, hz=CARRIER_HZ):
    """Peaks over the run, the supply current of the power-down operating point, and how far Vx strays from Vdd/2 while the stack regulates."""
    figures, where = peak(folder)
    off = read_peaks(folder / "run.log", "off")
    if set(off) != {"supply"}:
        raise MeasureError(f"expected one 'off supply' line, found {sorted(off)}")
    w = read_table(folder / "enable.dat", ["v(vx)", "v(vdd)", "v(en)", "hdr"])
    time = w["time"]
    start, stop = regulating(time, w["v(vdd)"], w["v(en)"], w["hdr"])
    return figures + [("ioff_ua", 1e6 * off["supply"])] + vx_range(time, w["v(vx)"], w["v(vdd)"], start, stop, periods, hz), where


def loop(folder):
    w = read_table(folder / "loop.dat", ["tre", "tim"])
    gain, ugf, pm = loop_figures(w["frequency"], w["tre"], w["tim"])
    return [("gain_db", gain), ("ugf_mhz", ugf / 1e6), ("pm_deg", pm)]


def settle(time, vx, edge_end, after, final_after):
    if not (time[0] <= edge_end and edge_end + final_after <= time[-1]):
        raise MeasureError("the settling window lies outside the run")
    settled = np.interp(edge_end + final_after, time, vx)
    return error_pct(np.interp(edge_end + after, time, vx), settled)


def step(folder, rise_end, fall_end):
    w = read_table(folder / "step.dat", ["v(vx)"])
    up = settle(w["time"], w["v(vx)"], rise_end, 2e-6, 12e-6)
    down = settle(w["time"], w["v(vx)"], fall_end, 2e-6, 12e-6)
    return [("settle_up_pct", up), ("settle_down_pct", down), ("settle_err_pct", max(up, down))]


def startup(folder, at):
    w = read_table(folder / "startup.dat", ["v(vx)", "v(vdd)"])
    time = w["time"]
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:g} s lies outside the run")
    figures, where = peak(folder)
    error = error_pct(np.interp(at, time, w["v(vx)"]), np.interp(at, time, w["v(vdd)"]) / 2)
    return figures + [("vx_err_pct", error)], where


def surge(folder, edges, periods, hz=CARRIER_HZ):
    """Peaks over the run, and how far the mean of Vx over `periods` carrier periods moved in the 200 ns before each edge."""
    figures, where = peak(folder)
    w = read_table(folder / "surge.dat", ["v(vx)"])
    time, vx, span = w["time"], w["v(vx)"], periods / hz
    for name, edge in zip(("up", "down"), edges, strict=True):
        late = mean(time, vx, edge - span, edge)
        early = mean(time, vx, edge - span - 200e-9, edge - 200e-9)
        figures.append((f"vx_drift_{name}_mv", 1e3 * (late - early)))
    return figures, where


def step_response(time, vx, edge, stop, direction, periods, hz=CARRIER_HZ, band=1e-3):
    """Size, settling time and overshoot of the running mean of Vx after a load edge, in mV and ns.

    direction is -1 where Vx must fall at the edge (load on) and +1 where it must rise (load off).
    The reference is the last mean before the edge, and the settled value the last mean before stop.
    The settling time runs from the edge to the end of the last window outside `band` of the settled
    value, and the overshoot is how far the mean passes the settled value after its extreme.
    """
    ends, means = running_mean(time, vx, time[0], stop, periods / hz, 1 / (8 * hz))
    before, after = ends <= edge, ends > edge
    if not np.any(before):
        raise MeasureError(f"no window of {periods} periods ends before the edge at {edge:.4g} s")
    if np.count_nonzero(after) < 2:
        raise MeasureError(f"no window of {periods} periods ends between the edge at {edge:.4g} s and {stop:.4g} s")
    reference, ends, means = means[before][-1], ends[after], means[after]
    settled = means[-1]
    excursion = direction * (means - reference)
    extreme = int(np.argmax(excursion))
    overshoot = max(0.0, float(np.max(direction * (settled - means[extreme:]))))
    outside = np.nonzero(np.abs(means - settled) > band)[0]
    settle = ends[outside[-1] + 1] - edge if len(outside) else 0.0
    return 1e3 * excursion[extreme], 1e9 * settle, 1e3 * overshoot, 1e3 * (settled - reference)


def loadstep(folder, edges, periods, hz=CARRIER_HZ):
    """Dip of the running mean of Vx as a load comes on at the first edge, and its rise as it goes at the second."""
    w = read_table(folder / "loadstep.dat", ["v(vx)"])
    time, vx = w["time"], w["v(vx)"]
    on, off = edges
    if not time[0] < on < off < time[-1]:
        raise MeasureError(f"the edges {on:.4g} and {off:.4g} s are not in order inside the run")
    dip, dip_settle, dip_overshoot, offset = step_response(time, vx, on, off, -1, periods, hz)
    rise, rise_settle, rise_overshoot, _ = step_response(time, vx, off, time[-1], +1, periods, hz)
    return [("dip_mv", dip), ("dip_settle_ns", dip_settle), ("dip_overshoot_mv", dip_overshoot),
            ("rise_mv", rise), ("rise_settle_ns", rise_settle), ("rise_overshoot_mv", rise_overshoot),
            ("load_offset_mv", offset)]


# model bench

def read_sweep(path, columns):
    """Columns of an ngspice wrdata file of a DC sweep, written with wr_singlescale and wr_vecnames."""
    table = read_columns(path, columns, ("v-sweep", "i-sweep"), least=3)
    sweep = table.pop("v-sweep", None)
    if sweep is None:
        sweep = table.pop("i-sweep")
    if np.any(np.diff(sweep) <= 0):
        raise MeasureError(f"{path}: the sweep does not rise at every step")
    table["sweep"] = sweep
    return table


def read_noise_summary(path):
    """The 'name = value' lines that 'print all' writes for the integrated plot of a noise analysis."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    summary = {}
    for number, line in enumerate(path.read_text().split("\n"), start=1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 3 or words[1] != "=":
            raise MeasureError(f"{path}:{number}: unreadable line {line.strip()[:60]!r}")
        try:
            summary[words[0]] = float(words[2])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable value {words[2]!r}") from None
    if "onoise_total" not in summary:
        raise MeasureError(f"{path}: no onoise_total")
    return summary


def output_noise(summary):
    """Total output noise of a summary, after checking that no device gives negative noise and that resistors are noisy.

    The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, which shows as a negative or
    non-finite contribution. Resistor contributions (onoise_total_r.*) must be positive, or the
    resistor models lost their noise and the total reads low.
    """
    contributions = {name: value for name, value in summary.items() if name.startswith("onoise_total")}
    bad = [name for name, value in contributions.items() if not np.isfinite(value) or value < 0]
    if bad:
        raise MeasureError(f"negative or non-finite noise from {bad[0]}")
    resistors = {name: value for name, value in contributions.items()
                 if name.startswith("onoise_total_r.") and not name.endswith("_1overf")}
    if not resistors:
        raise MeasureError("the summary holds no resistor noise")
    silent = [name for name, value in resistors.items() if value <= 0]
    if silent:
        raise MeasureError(f"no noise from {silent[0]}")
    total = summary.get("onoise_total", np.nan)
    if not np.isfinite(total) or total <= 0:
        raise MeasureError(f"total output noise {total:g} V is not a positive number")
    return total


def stage_currents(time, supply_branch, vx_branch, start, stop):
    """Mean currents of the two stages with vx held by a source: (I_FIR, I_SEC).

    Both arguments are ngspice branch currents, which flow into a source's positive node, so a
    source that delivers current reads negative. I_SEC is I_FIR plus what the vx source delivers.
    """
    first = -mean(time, supply_branch, start, stop)
    second = first - mean(time, vx_branch, start, stop)
    return first, second


def stage_resistances(vdd, vx, first, second):
    """Equivalent resistances (R_FIR, R_SEC) of stage 1 (vdd to vx) and stage 2 (vx to ground)."""
    if not 0 < vx < vdd:
        raise MeasureError(f"vx {vx:g} V lies outside 0 to vdd ({vdd:g} V)")
    if not (np.isfinite(first) and np.isfinite(second) and first > 0 and second > 0):
        raise MeasureError(f"stage currents {first:g} and {second:g} A are not both positive")
    return (vdd - vx) / first, vx / second


def edge_delay(time, reference, delayed, start, stop, inverting=False):
    """Mean delay from the zero crossings of reference in [start, stop] to the next crossing of delayed.

    A rising reference is paired with a rising output, or a falling one when inverting is set, and
    the delays of the two edges are averaged. Each delay is taken to the first crossing that
    follows, so it must be shorter than one period.
    """
    delays = []
    for edge, answer in (("rise", "fall"), ("fall", "rise")) if inverting else (("rise", "rise"), ("fall", "fall")):
        starts = crossings(time, reference, 0.0, edge)
        starts = starts[(starts >= start) & (starts <= stop)]
        ends = crossings(time, delayed, 0.0, answer)
        index = np.searchsorted(ends, starts, side="right")
        found = index < len(ends)
        if not np.any(found):
            raise MeasureError(f"no {answer} crossing follows a {edge} of the reference in the window")
        delays.append(np.mean(ends[index[found]] - starts[found]))
    return (delays[0] + delays[1]) / 2


def crossing_slope(time, value, start, stop):
    """Magnitude of the slope of value at its zero crossings in [start, stop], the two edges averaged."""
    above = value > 0
    index = np.nonzero(above[:-1] != above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    at = t0 - v0 * (t1 - t0) / (v1 - v0)
    inside = (at >= start) & (at <= stop)
    slopes = ((v1 - v0) / (t1 - t0))[inside]
    if not (np.any(slopes > 0) and np.any(slopes < 0)):
        raise MeasureError("no rising and falling zero crossing in the window")
    return (np.mean(slopes[slopes > 0]) - np.mean(slopes[slopes < 0])) / 2


def slope_at_level(x, y, level):
    """Slope dy/dx of a swept curve where it crosses level once, and x there.

    The slope is interpolated from central differences at the neighbouring points. A curve that
    never crosses level, or crosses it more than once, fails.
    """
    above = y > level
    index = np.nonzero(above[:-1] != above[1:])[0]
    if len(index) == 0:
        raise MeasureError(f"the curve does not reach {level:g} over {x[0]:g} to {x[-1]:g}")
    if len(index) > 1:
        raise MeasureError(f"the curve crosses {level:g} {len(index)} times")
    k = index[0]
    share = (level - y[k]) / (y[k + 1] - y[k])
    at = x[k] + share * (x[k + 1] - x[k])
    return slope_at(x, y, at), at


def slope_at(x, y, at):
    """Slope dy/dx of a swept curve at x = at, interpolated from central differences at the neighbouring points."""
    if not x[0] <= at <= x[-1]:
        raise MeasureError(f"{at:g} lies outside the sweep from {x[0]:g} to {x[-1]:g}")
    return float(np.interp(at, x, np.gradient(y, x, edge_order=2)))


def main(argv=None, environ=os.environ):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["chain", "level", "ratio", "idle", "csc", "stress", "peak", "enable", "loop", "step", "startup", "surge",
                                          "loadstep"])
    parser.add_argument("--periods", type=int, default=20)
    parser.add_argument("--at", type=float, nargs="*", default=[], help="bench times in seconds")
    parser.add_argument("--folder", default=environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    folder, where = Path(args.folder), None
    try:
        hz = run_frequency(environ)
        if args.bench == "chain":
            figures = chain(folder, args.periods, hz)
        elif args.bench == "level":
            figures, where = level(folder, args.periods, hz)
        elif args.bench == "ratio":
            figures = ratio(folder, args.periods, hz)
        elif args.bench == "idle":
            figures = idle(folder)
        elif args.bench == "csc":
            figures = csc(folder, args.periods, hz)
        elif args.bench == "stress":
            figures, where = stress(folder, args.periods, hz)
        elif args.bench == "peak":
            figures, where = peak(folder)
        elif args.bench == "enable":
            figures, where = enable(folder, args.periods, hz)
        elif args.bench == "loop":
            figures = loop(folder)
        elif args.bench == "step":
            figures = step(folder, *args.at)
        elif args.bench == "surge":
            figures, where = surge(folder, args.at, args.periods, hz)
        elif args.bench == "loadstep":
            figures = loadstep(folder, args.at, args.periods, hz)
        else:
            figures, where = startup(folder, *args.at)
    except (MeasureError, TypeError, ValueError) as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    if where:
        print(f"# {where}")
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
