"""Model bench: stages, noise and APR as blocks at one corner, one chain run, and the model on them."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from model import eldstack  # noqa: E402

SUPPLIES = {"3v0": 3.0, "3v3": 3.3, "3v6": 3.6}
PERIOD = 1 / measure.CARRIER_HZ
PERIODS = 20
STAGE_RUN = 100e-9
CHAIN_RUN = 0.8e-6
SETTLED = 0.01
SWEEP = [round(3.0 + 0.05 * k, 2) for k in range(13)]

# The decks run in the run folder, so the harness's relative includes are found through sourcepath.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""

FAILURES = re.compile(
    r"error|aborted|timestep too small|singular matrix|transient op started|operating point failed|no such vector",
    re.IGNORECASE,
)

STAGE_COLUMNS = ["v(in_p)", "v(in_n)", "v(xcore.mid_p)", "v(xcore.mid_n)", "v(out_p)", "v(out_n)", "i(vsup)", "i(vvx)"]


class Log:
    def __init__(self, path):
        self.handle = open(path, "w")

    def __call__(self, text):
        print(text, file=sys.stderr)
        self.handle.write(text + "\n")
        self.handle.flush()


# set-up and simulation

def setting():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    for path in (folder, header, netlist):
        if not path.exists():
            raise MeasureError(f"{path} is missing")
    vdd = float(os.environ["SIGNOFF_VDD"])
    keys = [key for key, supply in SUPPLIES.items() if abs(vdd - supply) < 1e-9]
    if not keys:
        raise MeasureError(f"the corner supply {vdd:g} V is not one of the stage supplies 3.0, 3.3 and 3.6 V")
    (folder / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
    return folder, {"header": header, "netlist": netlist, "root": ROOT}, keys[0]


def deck_text(name):
    """The model's own decks, or for the chain the chain bench's deck behind signoff's header and netlist."""
    if name != "chain":
        return (ROOT / "benches" / f"model_{name}.spice").read_text()
    title, _, body = (ROOT / "benches" / "chain.spice").read_text().partition("\n")
    return f"{title}, for the model bench\n.include @header@\n.include @netlist@\n{body}"


def simulate(folder, name, places):
    text = deck_text(name)
    for key, value in places.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.search(r"@\w+@", text)
    if left:
        raise MeasureError(f"the {name} deck has nothing to put in {left.group()}")
    deck, log = folder / f"{name}.spice", folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise MeasureError(f"ngspice exited with {status} on {deck}")
    check_log(log)


def check_log(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise MeasureError(f"{path} is empty")
    for line in text.splitlines():
        if FAILURES.search(line):
            raise MeasureError(f"{path}: {line.strip()}")


def complete(time, end, name):
    if time[-1] < end * (1 - 1e-9):
        raise MeasureError(f"{name} stops at {time[-1]:.4g} s, short of {end:.4g} s")


# blocks

def stages(folder, corner, log):
    """Stage resistances and delays at the three supplies, and the slopes and APR current at the corner's."""
    found = {}
    for key, supply in SUPPLIES.items():
        name = f"stages_{key}.dat"
        w = measure.read_table(folder / name, STAGE_COLUMNS)
        time = w["time"]
        complete(time, STAGE_RUN, name)
        start, stop = measure.last_window(time, PERIOD, PERIODS)
        before = measure.last_window(time, PERIOD, PERIODS, before=PERIODS * PERIOD)
        first, second = measure.stage_currents(time, w["i(vsup)"], w["i(vvx)"], start, stop)
        early = measure.stage_currents(time, w["i(vsup)"], w["i(vvx)"], *before)
        drift = max(abs(first / early[0] - 1), abs(second / early[1] - 1))
        r_fir, r_sec = measure.stage_resistances(supply, supply / 2, first, second)

        carrier = w["v(in_p)"] - w["v(in_n)"]
        mid = w["v(xcore.mid_p)"] - w["v(xcore.mid_n)"]
        out = w["v(out_p)"] - w["v(out_n)"]
        to_mid = measure.edge_delay(time, carrier, mid, start, stop, inverting=True)
        to_out = measure.edge_delay(time, carrier, out, start, stop)

        log(f"stages at {supply:.1f} V: I_FIR {first * 1e3:.4f} mA, I_SEC {second * 1e3:.4f} mA "
            f"(moved {100 * drift:.3g} % from the window before), R_FIR {r_fir:.2f} ohm, R_SEC {r_sec:.2f} ohm, "
            f"delay to mid {to_mid * 1e12:.2f} ps, to out {to_out * 1e12:.2f} ps")
        if drift > SETTLED:
            raise MeasureError(f"the stage currents at {supply:.1f} V moved {100 * drift:.3g} % between the last two windows")
        found[f"r_fir_{key}"] = r_fir
        found[f"r_sec_{key}"] = r_sec
        found[f"delay_{key}"] = to_out
        if key == corner:
            found["slope_mid"] = measure.crossing_slope(time, mid, start, stop)
            found["slope_out"] = measure.crossing_slope(time, out, start, stop)
            found["running"] = second - first
            log(f"slopes at {supply:.1f} V: mid {found['slope_mid'] * 1e-9:.3f} V/ns, out {found['slope_out'] * 1e-9:.3f} V/ns")
    return found


def noise(folder, log):
    # ngspice has no periodic noise analysis, so the model's jitter is an estimate: the noise of each
    # stage idling at its trip point, over the slope of the running waveform at its crossing.
    found = {}
    for node in ("mid", "out"):
        found[f"noise_{node}"] = measure.output_noise(measure.read_noise_summary(folder / f"noise_{node}.txt"))
    log(f"noise at the trip points: mid {found['noise_mid'] * 1e3:.4f} mV, out {found['noise_out'] * 1e3:.4f} mV rms")
    return found


def regulator(folder, running, log):
    """APR transconductance and quiescent current where the APR delivers the running APR current.

    The APR's output into vx is the pass current less its own sink on vx. Whatever apr draws from vx
    through its sense pin also comes through the pass device, so the operating point is where that
    output less the sense current equals the running I2 - I1, and both draws on vx count in the
    quiescent current.
    """
    if running <= 0:
        raise MeasureError(f"stage 1 draws {-running * 1e3:.3g} mA more than stage 2, so the APR would not conduct")
    w = measure.read_sweep(folder / "apr.dat", ["ipass", "iapr", "isetpoint", "bias", "isense", "isink"])
    vx = w["sweep"]
    output = w["ipass"] - w["isink"]
    _, at = measure.slope_at_level(vx, output - w["isense"], running)
    slope = measure.slope_at(vx, output, at)
    if slope >= 0:
        raise MeasureError(f"the APR's output rises with vx ({slope:.3g} A/V), so the APR loop is not negative")
    pins = np.interp(at, vx, w["iapr"] + w["isetpoint"] + w["bias"])
    sense = np.interp(at, vx, w["isense"])
    own = np.interp(at, vx, w["isink"])
    sink = sense + own
    log(f"APR: {running * 1e3:.4f} mA to the stack, {sense * 1e6:.2f} uA into sense and {own * 1e6:.2f} uA "
        f"into its sink at vx {at:.5f} V, transconductance {-slope:.4g} A/V, quiescent {(pins + sink) * 1e6:.2f} uA "
        f"({pins * 1e6:.2f} uA at the supply pins)")
    return {"apr_gm": -slope, "quiescent": pins + sink, "sink": sink}


def chain(folder, log):
    # Only the supply current and vx are read, so a chain whose outputs stop switching still gives them.
    w = measure.read_table(folder / "chain.dat", ["v(vx)", "v(vdd)", "i(vsup)", "ipass"])
    time = w["time"]
    complete(time, CHAIN_RUN, "chain.dat")
    start, stop = measure.last_window(time, PERIOD, PERIODS)
    before = measure.last_window(time, PERIOD, PERIODS, before=PERIODS * PERIOD)
    supply = -measure.mean(time, w["i(vsup)"], start, stop)
    vx = measure.mean(time, w["v(vx)"], start, stop)
    drift = vx - measure.mean(time, w["v(vx)"], *before)
    passing = measure.mean(time, w["ipass"], start, stop)
    pin = measure.mean(time, w["v(vdd)"], start, stop)
    log(f"chain: supply {supply * 1e3:.4f} mA, pass {passing * 1e3:.4f} mA, vx {vx:.5f} V "
        f"(moved {drift * 1e3:.3g} mV from the window before), vdd pin {pin:.4f} V")
    return {"idd_chain": supply, "vx_chain": vx, "ipass_chain": passing}


# model

def write_parameters(path, parameters, corner):
    missing = [name for name in eldstack.PARAMETERS if name not in parameters]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    lines = [f"# Eldstack model parameters from the block runs, corner supply {SUPPLIES[corner]:.1f} V, SI units"]
    lines += [f"{name} = {parameters[name]:.10g}" for name in eldstack.PARAMETERS]
    path.write_text("\n".join(lines) + "\n")


def run(folder, places, corner, log):
    simulate(folder, "stages", places)
    found = stages(folder, corner, log)
    simulate(folder, "noise", places)
    found.update(noise(folder, log))
    simulate(folder, "apr", places)
    found.update(regulator(folder, found["running"], log))
    simulate(folder, "chain", places)
    found.update(chain(folder, log))
    first = found["idd_chain"] - found["ipass_chain"] - (found["quiescent"] - found["sink"])
    log(f"chain against the blocks: stage 1 takes about {first * 1e3:.4f} mA and the pass device "
        f"{found['ipass_chain'] * 1e3:.4f} mA, against {(found['running'] + found['sink']) * 1e3:.4f} mA "
        f"on the held vx")

    found["vdd"] = SUPPLIES[corner]
    path = folder / "model_parameters.txt"
    write_parameters(path, found, corner)
    parameters = eldstack.read_parameters(path)
    figures = eldstack.evaluate(parameters)
    eldstack.write_sweep(folder / "model.csv", eldstack.sweep(parameters, SWEEP))
    unfit = [name for name, value in figures.items() if not np.isfinite(value)]
    if unfit:
        raise MeasureError(f"the model gives no finite {', '.join(unfit)}")
    return figures


def main():
    try:
        folder, places, corner = setting()
        figures = run(folder, places, corner, Log(folder / "model.log"))
    except (MeasureError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
