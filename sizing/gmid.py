"""gm/ID tables of the kit's MOSFETs at typical."""

import argparse
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sizing import spice

CORNER = "tt"
TEMPERATURE_C = 27
WIDTH_UM = 5.0
STEP_V = 0.01
CHECK_FREQUENCY = 1e6
CHECK_TOLERANCE = 0.05


@dataclass(frozen=True)
class Device:
    key: str
    polarity: int
    vgs_max: float
    vds: float
    lengths: tuple


# The 5 V devices run from the 3.0 to 3.6 V battery here, so they are swept
# up to 3.3 V and held at half of it rather than at half of their 5 V rating
DEVICES = {
    device.key: device
    for device in (
        Device("nfet_01v8", +1, 1.8, 0.9, (0.15, 0.3, 0.5, 1.0, 2.0)),
        Device("pfet_01v8", -1, 1.8, 0.9, (0.15, 0.3, 0.5, 1.0, 2.0)),
        Device("nfet_g5v0d10v5", +1, 3.3, 1.65, (0.5, 1.0, 2.0, 4.0)),
        Device("pfet_g5v0d10v5", -1, 3.3, 1.65, (0.5, 1.0, 2.0, 4.0)),
    )
}

COLUMNS = (
    "device", "corner", "temp_c", "vds_v", "w_um", "l_um",
    "vgs_v", "vov_v", "id_w_ua_um", "gm_id_per_v", "gm_gds", "ft_ghz", "cgg_w_ff_um",
)

QUANTITIES = ("id", "gm", "gds", "vth", "cgg")


@dataclass(frozen=True)
class Instance:
    device: Device
    length: float
    width: float = WIDTH_UM


def _vector(quantity, number):
    return f"{quantity}_{number}"


def check_vgs(device, step=STEP_V):
    """Gate voltage of the AC cross-check, a grid point near mid-sweep."""
    return round(device.vgs_max / 2 / step) * step


def build_deck(instances, step=STEP_V, corner=CORNER, temperature=TEMPERATURE_C):
    """Deck that sweeps VGS of each device type at fixed VDS and VSB = 0.

    PMOS devices are biased with negative gate and drain voltages so that
    source and body both stay at ground.
    """
    devices = []
    for instance in instances:
        if instance.device not in devices:
            devices.append(instance.device)

    lines = [
        "* gm/ID sweep",
        spice.library_line(corner),
        f".temp {temperature}",
        "",
    ]

    numbered = list(enumerate(instances, start=1))
    for device in devices:
        sign = device.polarity
        lines.append(f"vg_{device.key} g_{device.key} 0 dc 0 ac 1")
        lines.append(f"vd_{device.key} d_{device.key} 0 dc {sign * device.vds:.6g}")
        for number, instance in numbered:
            if instance.device != device:
                continue
            # zero-volt source per gate, so the AC check sees each gate alone
            lines.append(f"vam_{number} g_{device.key} gate_{number} 0")
            lines.append(spice.mosfet(
                f"xm{number}", f"d_{device.key}", f"gate_{number}", "0", "0",
                device.key, instance.width, instance.length,
            ))
    lines.append("")

    lines += [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale"]

    # device quantities are kept along a sweep only when saved beforehand
    saved = []
    for number, instance in numbered:
        saved += [
            spice.device_parameter(f"xm{number}", instance.device.key, parameter)
            for parameter in ("id", "gm", "gds", "vth", "cgg", "cgso", "cgdo", "cgbo")
        ]
        saved.append(f"vam_{number}#branch")
    lines += [f"save {name}" for name in saved]

    for device in devices:
        sign = device.polarity
        lines.append(f"dc vg_{device.key} 0 {sign * device.vgs_max:.6g} {sign * step:.6g}")
        names = []
        for number, instance in numbered:
            if instance.device != device:
                continue
            path = f"xm{number}"
            for quantity in ("id", "gm", "gds", "vth"):
                parameter = spice.device_parameter(path, device.key, quantity)
                lines.append(f"let {_vector(quantity, number)} = abs({parameter})")
            # BSIM4 reports cgg without the overlap terms, so they are added back
            total = " + ".join(
                spice.device_parameter(path, device.key, part) for part in ("cgg", "cgso", "cgdo", "cgbo")
            )
            lines.append(f"let {_vector('cgg', number)} = {total}")
            names += [_vector(quantity, number) for quantity in QUANTITIES]
        lines.append(f"wrdata sweep_{device.key}.txt {' '.join(names)}")

    # AC cross-check of the gate capacitance
    for device in devices:
        lines.append(f"alter vg_{device.key} dc = {device.polarity * check_vgs(device, step):.6g}")
    lines.append(f"ac lin 1 {CHECK_FREQUENCY:.6g} {CHECK_FREQUENCY:.6g}")
    check_names = []
    for number, _ in numbered:
        lines.append(
            f"let cac_{number} = abs(imag(i(vam_{number}))) / (2 * pi * {CHECK_FREQUENCY:.6g})"
        )
        check_names.append(f"cac_{number}")
    lines.append(f"wrdata check.txt {' '.join(check_names)}")
    lines += [".endc", ".end", ""]

    outputs = [f"sweep_{device.key}.txt" for device in devices] + ["check.txt"]
    return "\n".join(lines), outputs


def expected_sweep(device, step=STEP_V):
    count = int(round(device.vgs_max / step)) + 1
    return np.linspace(0.0, device.vgs_max, count)


def table_rows(instances, files, step=STEP_V, corner=CORNER, temperature=TEMPERATURE_C):
    """Table rows from the wrdata files, one per instance and gate voltage."""
    rows = []
    check = spice.read_wrdata(
        files["check.txt"], [f"cac_{number}" for number in range(1, len(instances) + 1)], "check.txt"
    )

    for device in dict.fromkeys(instance.device for instance in instances):
        numbers = [number for number, instance in enumerate(instances, start=1) if instance.device == device]
        names = [_vector(quantity, number) for number in numbers for quantity in QUANTITIES]
        source = f"sweep_{device.key}.txt"
        columns = spice.read_wrdata(files[source], names, source)

        vgs = np.abs(columns["scale"])
        expected = expected_sweep(device, step)
        if len(vgs) != len(expected) or not np.allclose(vgs, expected, atol=1e-6):
            raise spice.SpiceError(f"{source}: sweep has {len(vgs)} points, {len(expected)} expected")

        for number in numbers:
            instance = instances[number - 1]
            current = columns[_vector("id", number)]
            gm = columns[_vector("gm", number)]
            gds = columns[_vector("gds", number)]
            vth = columns[_vector("vth", number)]
            cgg = columns[_vector("cgg", number)]
            if np.any(cgg <= 0) or np.any(current <= 0):
                raise spice.SpiceError(f"{source}: xm{number} has a non-positive current or Cgg")
            # an unsaved quantity comes back as its last value repeated
            if not current[-1] > 100 * current[0]:
                raise spice.SpiceError(f"{source}: xm{number} current does not rise along the sweep")

            index = int(np.argmin(np.abs(vgs - check_vgs(device, step))))
            measured = check[f"cac_{number}"][0]
            if abs(cgg[index] / measured - 1) > CHECK_TOLERANCE:
                raise spice.SpiceError(
                    f"{device.key} L={instance.length}: Cgg {cgg[index]:.4g} F from the operating point "
                    f"but {measured:.4g} F from AC at VGS={vgs[index]:.3g} V"
                )

            width = instance.width
            with np.errstate(divide="ignore", invalid="ignore"):
                gm_gds = np.where(gds > 0, gm / gds, np.inf)
            for k in range(len(vgs)):
                rows.append({
                    "device": device.key,
                    "corner": corner,
                    "temp_c": temperature,
                    "vds_v": device.vds,
                    "w_um": width,
                    "l_um": instance.length,
                    "vgs_v": round(float(vgs[k]), 6),
                    "vov_v": float(vgs[k] - vth[k]),
                    "id_w_ua_um": float(current[k] / width * 1e6),
                    "gm_id_per_v": float(gm[k] / current[k]),
                    "gm_gds": float(gm_gds[k]),
                    "ft_ghz": float(gm[k] / (2 * math.pi * cgg[k]) * 1e-9),
                    "cgg_w_ff_um": float(cgg[k] / width * 1e15),
                })
    return rows


def characterize(instances, step=STEP_V, name="gmid"):
    deck, outputs = build_deck(instances, step)
    result = spice.run(spice.Job(name, deck, outputs))
    return table_rows(instances, result.files, step)


def jobs(keys=None, step=STEP_V):
    keys = keys or list(DEVICES)
    planned = []
    for key in keys:
        device = DEVICES[key]
        instances = [Instance(device, length) for length in device.lengths]
        deck, outputs = build_deck(instances, step)
        planned.append((instances, spice.Job(f"gmid_{key}", deck, outputs)))
    return planned


def generate(out_dir, workers=spice.DEFAULT_JOBS, keys=None):
    planned = jobs(keys)
    results = spice.run_all([job for _, job in planned], workers)
    written = []
    for (instances, job), result in zip(planned, results):
        rows = table_rows(instances, result.files)
        path = Path(out_dir) / f"{job.name}.csv"
        spice.write_csv(rows, path, COLUMNS)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.gmid", description=__doc__)
    parser.add_argument("--out", default="build/tables", help="output folder (default build/tables)")
    parser.add_argument("--jobs", type=int, default=spice.DEFAULT_JOBS, help="parallel ngspice runs, at most 4")
    parser.add_argument("--device", action="append", choices=sorted(DEVICES), help="one device (repeatable)")
    arguments = parser.parse_args(argv)

    start = time.monotonic()
    for path in generate(arguments.out, arguments.jobs, arguments.device):
        print(f"wrote {path}")
    print(f"gm/ID tables took {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SpiceError as error:
        sys.exit(f"sizing: {error}")
