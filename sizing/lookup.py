"""Interpolation over the gm/ID and inverter delay tables."""

import csv
import math
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from sizing.delay import slower

TABLES = Path("build/tables")

GMID_QUANTITIES = ("vgs_v", "vov_v", "id_w_ua_um", "gm_gds", "ft_ghz", "cgg_w_ff_um")


class TableError(ValueError):
    pass


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing; run python3 -m sizing first")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise TableError(f"{path} has no rows")
    return rows


def _number(row, key, path):
    try:
        value = float(row[key])
    except (KeyError, TypeError, ValueError):
        raise TableError(f"{path}: bad or missing {key}") from None
    if math.isnan(value):
        raise TableError(f"{path}: {key} is nan")
    return value


class GmIdTable:
    """gm/ID curves of one device, one per channel length."""

    def __init__(self, rows, source="table"):
        self.source = source
        self.device = rows[0]["device"]
        curves = {}
        for row in rows:
            if row["device"] != self.device:
                raise TableError(f"{source}: mixes {self.device} and {row['device']}")
            length = _number(row, "l_um", source)
            point = [_number(row, "gm_id_per_v", source)] + [_number(row, key, source) for key in GMID_QUANTITIES]
            curves.setdefault(length, []).append(point)
        self.curves = {length: self._branch(np.array(points), length) for length, points in curves.items()}
        self.lengths = sorted(self.curves)

    @classmethod
    def load(cls, device, tables=TABLES):
        path = Path(tables) / f"gmid_{device}.csv"
        return cls(_read(path), str(path))

    def _branch(self, points, length):
        # Keep the part above the last gm/ID maximum, where gm/ID falls with
        # VGS. The nfet_g5v0d10v5 has a hump in weak inversion, so the global
        # maximum would leave a curve that is not one-to-one.
        points = points[np.argsort(points[:, GMID_QUANTITIES.index("vgs_v") + 1])]
        gm_id = points[:, 0]
        start = len(gm_id) - 1
        while start > 0 and gm_id[start - 1] > gm_id[start]:
            start -= 1
        branch = points[start:][::-1]
        if len(branch) < 2:
            raise TableError(f"{self.source}: L={length} has no usable gm/ID range")
        return branch

    def gm_id_range(self, length):
        """Lowest and highest gm/ID that can be looked up at this L."""
        lower, upper = self._neighbours(length)
        ranges = [(float(self.curves[key][0, 0]), float(self.curves[key][-1, 0])) for key in {lower, upper}]
        return max(low for low, _ in ranges), min(high for _, high in ranges)

    def _neighbours(self, length):
        for key in self.lengths:
            if math.isclose(key, length, rel_tol=1e-9):
                return key, key
        if not self.lengths[0] < length < self.lengths[-1]:
            raise TableError(f"{self.device}: L={length} um is outside {self.lengths[0]} to {self.lengths[-1]} um")
        upper = next(key for key in self.lengths if key > length)
        lower = max(key for key in self.lengths if key < length)
        return lower, upper

    def _at_length(self, length, gm_id, quantity):
        curve = self.curves[length]
        if not curve[0, 0] <= gm_id <= curve[-1, 0]:
            raise TableError(
                f"{self.device} L={length}: gm/ID {gm_id} is outside {curve[0, 0]:.3g} to {curve[-1, 0]:.3g} /V"
            )
        column = GMID_QUANTITIES.index(quantity) + 1
        return float(np.interp(gm_id, curve[:, 0], curve[:, column]))

    def at(self, length, gm_id, quantity):
        """One quantity at a gm/ID and L, interpolated linearly in log L between table lengths."""
        if quantity not in GMID_QUANTITIES:
            raise TableError(f"unknown quantity {quantity}")
        lower, upper = self._neighbours(length)
        low = self._at_length(lower, gm_id, quantity)
        if lower == upper:
            return low
        high = self._at_length(upper, gm_id, quantity)
        fraction = math.log(length / lower) / math.log(upper / lower)
        return low + fraction * (high - low)

    def width_for_current(self, length, gm_id, current):
        """Width in um that carries current (A) at this gm/ID and L."""
        return current / (self.at(length, gm_id, "id_w_ua_um") * 1e-6)

    def operating_point(self, length, gm_id, current):
        """Width and small-signal values of a device biased at current (A)."""
        width = self.width_for_current(length, gm_id, current)
        gm = gm_id * current
        gm_gds = self.at(length, gm_id, "gm_gds")
        return {
            "device": self.device,
            "l_um": length,
            "w_um": width,
            "id_a": current,
            "gm_id_per_v": gm_id,
            "vgs_v": self.at(length, gm_id, "vgs_v"),
            "vov_v": self.at(length, gm_id, "vov_v"),
            "gm_s": gm,
            "gds_s": gm / gm_gds,
            "gm_gds": gm_gds,
            "cgg_f": self.at(length, gm_id, "cgg_w_ff_um") * width * 1e-15,
            "ft_hz": self.at(length, gm_id, "ft_ghz") * 1e9,
        }


class DelayTable:
    """Inverter delay and slew against NMOS width and load, per corner."""

    EDGES = ("rise_delay_ps", "fall_delay_ps", "rise_slew_ps", "fall_slew_ps")

    def __init__(self, rows, source="table"):
        self.source = source
        self.grids = {}
        grouped = {}
        for row in rows:
            grouped.setdefault(row["corner"], []).append(row)

        for corner, corner_rows in grouped.items():
            widths = sorted({_number(row, "wn_um", source) for row in corner_rows})
            loads = sorted({_number(row, "cload_pf", source) for row in corner_rows})
            if len(corner_rows) != len(widths) * len(loads) or len(widths) < 2 or len(loads) < 2:
                raise TableError(f"{source}: {corner} is not a full grid of widths and loads")
            values = {key: np.full((len(widths), len(loads)), np.nan) for key in self.EDGES}
            for row in corner_rows:
                i = widths.index(_number(row, "wn_um", source))
                j = loads.index(_number(row, "cload_pf", source))
                for key in self.EDGES:
                    values[key][i, j] = _number(row, key, source)

            # delay is close to a + b * C / W, which is bilinear in 1 / W and C
            inverse = 1.0 / np.array(widths)[::-1]
            self.grids[corner] = {
                "widths": widths,
                "loads": loads,
                **{
                    key: RegularGridInterpolator((inverse, np.array(loads)), grid[::-1, :])
                    for key, grid in values.items()
                },
            }

    @classmethod
    def load(cls, tables=TABLES):
        path = Path(tables) / "inverter_delay.csv"
        return cls(_read(path), str(path))

    @property
    def corners(self):
        return list(self.grids)

    def value(self, corner, width, load_pf, key):
        if corner not in self.grids:
            raise TableError(f"{self.source}: no corner {corner}")
        grid = self.grids[corner]
        if not grid["widths"][0] <= width <= grid["widths"][-1]:
            raise TableError(f"width {width} um is outside {grid['widths'][0]} to {grid['widths'][-1]} um")
        if not grid["loads"][0] <= load_pf <= grid["loads"][-1]:
            raise TableError(f"load {load_pf} pF is outside {grid['loads'][0]} to {grid['loads'][-1]} pF")
        return float(grid[key]([[1.0 / width, load_pf]])[0])

    def delay(self, corner, width, load_pf):
        """Rise, fall and the slower of the two, in ps."""
        rise = self.value(corner, width, load_pf, "rise_delay_ps")
        fall = self.value(corner, width, load_pf, "fall_delay_ps")
        edge, worst = slower(rise, fall)
        return {"rise_ps": rise, "fall_ps": fall, "worst_ps": worst, "worst_edge": edge}

    def worst_corner(self, width, load_pf):
        """Corner, edge and delay (ps) of the slowest edge over all corners."""
        candidates = []
        for corner in self.grids:
            result = self.delay(corner, width, load_pf)
            candidates.append((result["worst_ps"], corner, result["worst_edge"]))
        worst, corner, edge = max(candidates)
        return corner, edge, worst
