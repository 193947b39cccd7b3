"""Writes doc/plots/chain_tt.png from the chain bench's table of a signoff run at tt."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/eldstack/spec/chain/tt", help="folder of the chain run")
    parser.add_argument("--out", default="doc/plots/chain_tt.png")
    args = parser.parse_args()
    table = measure.read_table(Path(args.run) / "chain.dat", ["v(out_p)", "v(out_n)", "v(vx)"])
    time = table["time"] * 1e9

    figure, (whole, end) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100)
    whole.plot(time, table["v(vx)"], color="tab:red")
    whole.set_ylabel("vx (V)")
    whole.set_title("Chain at tt, 3.3 V: carrier started at 0 ns", fontsize=10)

    shown = time > time[-1] - 3e9 / measure.CARRIER_HZ
    end.plot(time[shown], table["v(out_p)"][shown], label="out_p")
    end.plot(time[shown], table["v(out_n)"][shown], label="out_n")
    end.plot(time[shown], table["v(vx)"][shown], label="vx", color="tab:red")
    end.set_xlabel("time (ns)")
    end.set_ylabel("V")
    end.legend(loc="center right", fontsize=8)
    for axes in (whole, end):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
