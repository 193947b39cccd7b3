"""Current-shared cascade with its auxiliary power regulator, from the stage resistances."""

import csv
import math
import numbers
import re
from pathlib import Path

import numpy as np

CARRIER_HZ = 1.9e9

SUPPLIES = (3.0, 3.3, 3.6)

PARAMETERS = (
    "vdd",
    "r_fir_3v0", "r_fir_3v3", "r_fir_3v6",
    "r_sec_3v0", "r_sec_3v3", "r_sec_3v6",
    "apr_gm", "quiescent",
    "delay_3v0", "delay_3v3", "delay_3v6",
    "noise_mid", "noise_out", "slope_mid", "slope_out",
    "idd_chain", "vx_chain",
)

SWEEP_COLUMNS = ("vdd_v", "vx_free_v", "vx_model_v", "idd_model_ma", "iref_model_ma", "icsc_model_ma", "phase_deg")


# argument checks

def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite ({value})")
    return value


def _positive(name, value):
    value = _number(name, value)
    if value <= 0:
        raise ValueError(f"{name} must be positive, not {value}")
    return value


def _not_negative(name, value):
    value = _number(name, value)
    if value < 0:
        raise ValueError(f"{name} must not be negative, not {value}")
    return value


def _number_or_infinity(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or math.isnan(value) or value < 0:
        raise ValueError(f"{name} must be a number from 0 to infinity, not {value!r}")
    return float(value)


def _ratio(m):
    m = _number("m", m)
    if m <= 1:
        raise ValueError(f"m = vdd / vx must be above 1, not {m}")
    return m


def _node(vx, vdd):
    vdd = _positive("vdd", vdd)
    vx = _number("vx", vx)
    if not 0 <= vx <= vdd:
        raise ValueError(f"vx {vx} V is outside 0 to vdd ({vdd} V)")
    return vx, vdd


def _stages(r_fir, r_sec):
    return _positive("r_fir", r_fir), _positive("r_sec", r_sec)


# stack point and regulation

def free_vx(vdd, r_fir, r_sec):
    vdd = _positive("vdd", vdd)
    r_fir, r_sec = _stages(r_fir, r_sec)
    # eq. (4)
    return vdd * r_sec / (r_fir + r_sec)


def regulated_vx(vdd, r_fir, r_sec, loop_gain, m=2.0):
    """Vx with the APR closing a loop of gain loop_gain on vdd / m.

    The pass device only sources current into vx. When the stack alone already sits at or above the
    setpoint, the APR is off and vx stays at the free value.
    """
    free = free_vx(vdd, r_fir, r_sec)
    target = vdd / _ratio(m)
    loop_gain = _number_or_infinity("loop_gain", loop_gain)
    if free >= target:
        return free
    if math.isinf(loop_gain):
        return target
    return (free + loop_gain * target) / (1 + loop_gain)


def node_resistance(r_fir, r_sec):
    r_fir, r_sec = _stages(r_fir, r_sec)
    return r_fir * r_sec / (r_fir + r_sec)


def loop_gain(apr_gm, r_fir, r_sec):
    return _not_negative("apr_gm", apr_gm) * node_resistance(r_fir, r_sec)


def vx_error_pct(vx, vdd, m=2.0):
    vx, vdd = _node(vx, vdd)
    target = vdd / _ratio(m)
    return abs(vx - target) / target * 100


# currents and powers

def stage_currents(vdd, vx, r_fir, r_sec):
    vx, vdd = _node(vx, vdd)
    r_fir, r_sec = _stages(r_fir, r_sec)
    return (vdd - vx) / r_fir, vx / r_sec


def apr_current(vdd, vx, r_fir, r_sec):
    first, second = stage_currents(vdd, vx, r_fir, r_sec)
    # eq. (5), source only
    return max(second - first, 0.0)


def apr_power(vdd, vx, r_fir, r_sec):
    current = apr_current(vdd, vx, r_fir, r_sec)
    # eq. (6)
    return (vdd - vx) * current


def driver_power(vdd, vx, r_fir, r_sec):
    vx, vdd = _node(vx, vdd)
    r_fir, r_sec = _stages(r_fir, r_sec)
    # eq. (7)
    return (vdd - vx) ** 2 / r_fir + vx ** 2 / r_sec


def supply_current(vdd, vx, r_fir, r_sec, quiescent=0.0):
    """Driver and APR power over vdd, plus the quiescent current of apr, setpoint and bias.

    The quiescent current includes whatever apr draws from vx, because the pass device brings that
    current from the supply too.
    """
    quiescent = _not_negative("quiescent", quiescent)
    # eq. (8) over vdd
    return (driver_power(vdd, vx, r_fir, r_sec) + apr_power(vdd, vx, r_fir, r_sec)) / vdd + quiescent


def reference_current(vdd, r_fir, r_sec, m=2.0):
    """Current that both stages draw in parallel from an ideal vdd / m rail."""
    vdd = _positive("vdd", vdd)
    r_fir, r_sec = _stages(r_fir, r_sec)
    # eq. (10) over vdd
    return vdd / _ratio(m) * (1 / r_fir + 1 / r_sec)


def csc_current(vdd, r_fir, r_sec):
    vdd = _positive("vdd", vdd)
    r_fir, r_sec = _stages(r_fir, r_sec)
    # eq. (11) over vdd
    return vdd / (r_fir + r_sec)


def normalized_powers(n, m):
    """Closed forms in units of vdd**2 / r_sec, from "A Current-Shared Cascade Structure With an Auxiliary
    Power Regulator for Switching Mode RF Power Amplifiers", Section V, eqs. (6) to (11).

    They hold while the APR conducts, that is for m < n + 1. Beyond that "apr" goes negative.
    """
    n = _positive("n", n)
    m = _ratio(m)
    return {
        "apr": (n + 2) / (n * m) - (n + 1) / (n * m ** 2) - 1 / n,
        "drivers": 1 / n - 2 / (n * m) + (1 + n) / (n * m ** 2),
        "drivers_apr": 1 / m,
        "vdd": 1 / n + 1,
        "optimum": (n + 1) / (n * m),
        "csc": 1 / (n + 1),
    }


# timing and noise

def phase_shift_deg(delay_low, delay_high, frequency=CARRIER_HZ):
    delay_low = _not_negative("delay_low", delay_low)
    delay_high = _not_negative("delay_high", delay_high)
    return abs(delay_low - delay_high) * _positive("frequency", frequency) * 360


def jitter_estimate(noise_rms, slopes):
    """Additive jitter in seconds, each stage's rms output noise over its slope at the crossing."""
    try:
        noise_rms, slopes = list(noise_rms), list(slopes)
    except TypeError:
        raise ValueError("noise_rms and slopes must be sequences") from None
    if not noise_rms or len(noise_rms) != len(slopes):
        raise ValueError(f"{len(noise_rms)} noise values for {len(slopes)} slopes")
    total = 0.0
    for noise, slope in zip(noise_rms, slopes):
        noise = _not_negative("noise_rms", noise)
        slope = _number("slope", slope)
        if slope == 0:
            raise ValueError("a slope of zero has no crossing")
        total += (noise / slope) ** 2
    return math.sqrt(total)


def error_pct(model, measured):
    model = _number("model", model)
    measured = _number("measured", measured)
    if measured == 0:
        raise ValueError("the measured value is zero")
    return abs(model - measured) / abs(measured) * 100


# parameter file

_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$")


def read_parameters(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror or error}") from error
    parameters = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = _LINE.match(line)
        if not match:
            raise ValueError(f"{path}:{number}: not a 'name = value' line: {line[:60]!r}")
        name, word = match.groups()
        if name in parameters:
            raise ValueError(f"{path}:{number}: {name} is given twice")
        try:
            value = float(word)
        except ValueError:
            raise ValueError(f"{path}:{number}: {name} has no number: {word!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: {name} is not finite")
        parameters[name] = value
    return parameters


def _parameter(parameters, name):
    if name not in parameters:
        raise ValueError(f"parameter {name} is missing")
    return _number(name, parameters[name])


def _across_supply(parameters, prefix, vdd):
    vdd = _number("vdd", vdd)
    if not SUPPLIES[0] <= vdd <= SUPPLIES[-1]:
        raise ValueError(f"vdd {vdd} V is outside the measured {SUPPLIES[0]} to {SUPPLIES[-1]} V")
    values = [_parameter(parameters, f"{prefix}_{supply:.1f}".replace(".", "v")) for supply in SUPPLIES]
    return float(np.interp(vdd, SUPPLIES, values))


def resistances_at(parameters, vdd):
    r_fir = _positive(f"r_fir at {vdd} V", _across_supply(parameters, "r_fir", vdd))
    r_sec = _positive(f"r_sec at {vdd} V", _across_supply(parameters, "r_sec", vdd))
    return r_fir, r_sec


def delay_at(parameters, vdd):
    return _not_negative(f"delay at {vdd} V", _across_supply(parameters, "delay", vdd))


# figures

def _regulated(parameters, vdd, apr_gm):
    r_fir, r_sec = resistances_at(parameters, vdd)
    gain = loop_gain(apr_gm, r_fir, r_sec)
    return r_fir, r_sec, gain, regulated_vx(vdd, r_fir, r_sec, gain)


def evaluate(parameters):
    values = {name: _parameter(parameters, name) for name in PARAMETERS}
    vdd = _positive("vdd", values["vdd"])
    quiescent = _not_negative("quiescent", values["quiescent"])
    idd_chain = _positive("idd_chain", values["idd_chain"])
    vx_chain, _ = _node(values["vx_chain"], vdd)

    r_fir, r_sec, gain, vx = _regulated(parameters, vdd, values["apr_gm"])
    idd = supply_current(vdd, vx, r_fir, r_sec, quiescent)
    reference = reference_current(vdd, r_fir, r_sec)
    jitter = jitter_estimate(
        [values["noise_mid"], values["noise_out"]], [values["slope_mid"], values["slope_out"]]
    )

    return {
        "n_ratio": r_fir / r_sec,
        "vx_free_v": free_vx(vdd, r_fir, r_sec),
        "loop_gain_db": 20 * math.log10(gain) if gain > 0 else -math.inf,
        "vx_model_v": vx,
        "vx_err_model_pct": vx_error_pct(vx, vdd),
        "iapr_model_ma": apr_current(vdd, vx, r_fir, r_sec) * 1e3,
        "idd_model_ma": idd * 1e3,
        "iref_model_ma": reference * 1e3,
        "icsc_model_ma": csc_current(vdd, r_fir, r_sec) * 1e3,
        "ratio_model_pct": idd / reference * 100,
        "idd_chain_ma": idd_chain * 1e3,
        "idd_err_pct": error_pct(idd, idd_chain),
        "vx_chain_v": vx_chain,
        "phase_shift_deg": phase_shift_deg(values["delay_3v0"], values["delay_3v6"]),
        "jitter_fs_estimate": jitter * 1e15,
    }


def sweep(parameters, supplies):
    """The model across the supply, with the APR gain and quiescent current of the corner supply.

    phase_deg is the output phase against 3.3 V. A longer delay lags, so it reads negative.
    """
    supplies = list(supplies)
    if not supplies:
        raise ValueError("no supplies to sweep")
    apr_gm = _parameter(parameters, "apr_gm")
    quiescent = _parameter(parameters, "quiescent")
    nominal = delay_at(parameters, 3.3)
    rows = []
    for vdd in supplies:
        r_fir, r_sec, _, vx = _regulated(parameters, vdd, apr_gm)
        rows.append({
            "vdd_v": float(vdd),
            "vx_free_v": free_vx(vdd, r_fir, r_sec),
            "vx_model_v": vx,
            "idd_model_ma": supply_current(vdd, vx, r_fir, r_sec, quiescent) * 1e3,
            "iref_model_ma": reference_current(vdd, r_fir, r_sec) * 1e3,
            "icsc_model_ma": csc_current(vdd, r_fir, r_sec) * 1e3,
            "phase_deg": (nominal - delay_at(parameters, vdd)) * CARRIER_HZ * 360,
        })
    return rows


def write_sweep(path, rows):
    rows = list(rows)
    if not rows:
        raise ValueError("no sweep rows to write")
    lines = []
    for row in rows:
        missing = [name for name in SWEEP_COLUMNS if name not in row]
        if missing:
            raise ValueError(f"sweep row without {', '.join(missing)}")
        lines.append([f"{_number(name, row[name]):.9g}" for name in SWEEP_COLUMNS])
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(SWEEP_COLUMNS)
        writer.writerows(lines)
