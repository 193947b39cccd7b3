"""Generate every sizing table: python3 -m sizing [--out build/tables] [--jobs 2]."""

import argparse
import resource
import sys
import time

from sizing import delay, gmid, spice


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing", description="gm/ID and inverter delay tables")
    parser.add_argument("--out", default="build/tables", help="output folder (default build/tables)")
    parser.add_argument("--jobs", type=int, default=spice.DEFAULT_JOBS, help="parallel ngspice runs, at most 4")
    arguments = parser.parse_args(argv)

    spice.pdk_root()
    spice.ngspice_executable()

    start = time.monotonic()
    written = gmid.generate(arguments.out, arguments.jobs) + delay.generate(arguments.out, arguments.jobs)
    for path in written:
        print(f"wrote {path}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(
        f"sizing tables took {time.monotonic() - start:.1f} s wall, "
        f"{usage.ru_utime + usage.ru_stime:.1f} s CPU in ngspice"
    )
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SpiceError as error:
        sys.exit(f"sizing: {error}")
