"""Twin-ring oscillator from the measured table"""

import numpy as np
from scipy.interpolate import PchipInterpolator

from model.params import CODES

# Below the grid the ring keeps at least this share of its lowest tabled frequency.
FLOOR_SHARE = 0.05


def _check_code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise ValueError(f"a band code is 0..15, not {code!r}")
    return int(code)


class Curve:
    """f over the weighted control for one band pair, at every tabled temperature."""

    def __init__(self, grid, table, temps):
        self.grid, self.temps = grid, temps
        self.shape = PchipInterpolator(grid, table.T, axis=0)
        self.slope = self.shape.derivative()
        self.low_slope, self.high_slope = self.slope(grid[0]), self.slope(grid[-1])
        self.floor = float(FLOOR_SHARE * table.min())
        self.points = [float(x) for x in grid]
        self.weights = {}
        self.blends = {}

    def _temperature_weights(self, temp_c):
        if temp_c not in self.weights:
            # Extend the nearest two temperatures' line beyond the tabled span
            k = int(np.clip(np.searchsorted(self.temps, temp_c) - 1, 0, len(self.temps) - 2))
            share = (temp_c - self.temps[k]) / (self.temps[k + 1] - self.temps[k])
            weights = np.zeros(len(self.temps))
            weights[k], weights[k + 1] = 1 - share, share
            if len(self.weights) > 1000:
                self.weights.clear()
            self.weights[temp_c] = weights
        return self.weights[temp_c]

    def _blend(self, temp_c):
        """Polynomial pieces and end slopes of the curve at temp_c, the temperatures' weights applied."""
        if temp_c not in self.blends:
            weights = self._temperature_weights(temp_c)
            if len(self.blends) > 1000:
                self.blends.clear()
            pieces = (self.shape.c @ weights).T.copy()
            self.blends[temp_c] = (pieces, [tuple(float(x) for x in row) for row in pieces],
                                   float(self.low_slope @ weights), float(self.high_slope @ weights))
        return self.blends[temp_c]

    def f(self, v, temp_c):
        # Evaluate the weighted pieces directly: the sum over temperatures is linear, so it
        # commutes with the cubic, and one Horner pass replaces an interpolator call per point.
        pieces, rows, low_slope, high_slope = self._blend(temp_c)
        grid = self.grid
        if np.ndim(v) == 0:
            return self._point(float(v), rows, low_slope, high_slope)
        v = np.asarray(v, dtype=float)
        inside = np.minimum(np.maximum(v, grid[0]), grid[-1])
        index = np.minimum(np.searchsorted(grid, inside, side="right") - 1, len(grid) - 2)
        dx = inside - grid[index]
        a, b, c, d = pieces[index].T
        f = ((a * dx + b) * dx + c) * dx + d
        f = f + np.minimum(v - grid[0], 0.0) * low_slope + np.maximum(v - grid[-1], 0.0) * high_slope
        return np.maximum(f, self.floor)

    def _point(self, v, rows, low_slope, high_slope):
        """f at one control, in plain floats."""
        grid = self.points
        inside = min(max(v, grid[0]), grid[-1])
        index = len(grid) - 2
        while index > 0 and inside < grid[index]:
            index -= 1
        a, b, c, d = rows[index]
        dx = inside - grid[index]
        f = ((a * dx + b) * dx + c) * dx + d
        f += min(v - grid[0], 0.0) * low_slope + max(v - grid[-1], 0.0) * high_slope
        return np.float64(max(f, self.floor))

    def gain(self, v, temp_c):
        v = np.asarray(v, dtype=float)
        inside = np.clip(v, self.grid[0], self.grid[-1])
        return self.slope(inside) @ self._temperature_weights(temp_c)


class Oscillator:
    """f(vctrl_a, vctrl_b, band_a, band_b, temp_c) in Hz."""

    def __init__(self, params):
        osc = params["osc"]
        self.share_a = float(osc["share_a"])
        self.temps = np.array(osc["temps_c"], dtype=float)
        self.grid = np.array(osc["v_grid"], dtype=float)
        self.preset_v = float(params["window"]["preset_v"])
        self.rows = self._filled_rows(osc)
        self.split = {int(key): np.array(rows, dtype=float) for key, rows in osc["f_split_hz"].items()}
        self.curves = {}

    def _filled_rows(self, osc):
        """f_hz[temp][code][v], an unmeasured code taking its mid-window figure and the nearest measured shape."""
        rows = np.empty((len(self.temps), CODES, len(self.grid)))
        for t, codes in enumerate(osc["f_hz"]):
            measured = [c for c, row in enumerate(codes) if row is not None]
            for code in range(CODES):
                if codes[code] is not None:
                    rows[t, code] = codes[code]
                    continue
                nearest = min(measured, key=lambda c: (abs(c - code), c))
                shape = np.array(codes[nearest], dtype=float)
                at_preset = np.interp(self.preset_v, self.grid, shape)
                rows[t, code] = osc["f_mid_hz"][t][code] * shape / at_preset
        return rows

    def _split_factor(self, low):
        """Measured f_split over the mean of its two codes, from the nearest measured pair."""
        if not self.split:
            return np.ones((len(self.temps), len(self.grid)))
        nearest = min(self.split, key=lambda c: (abs(c - low), c))
        mean = 0.5 * (self.rows[:, nearest] + self.rows[:, nearest + 1])
        return self.split[nearest] / mean

    def table(self, band_a, band_b):
        """f[temp][v] for one band pair, both controls equal."""
        band_a, band_b = _check_code(band_a), _check_code(band_b)
        if band_a == band_b:
            return self.rows[:, band_a]
        mean = 0.5 * (self.rows[:, band_a] + self.rows[:, band_b])
        low = min(band_a, band_b)
        if abs(band_a - band_b) > 1:
            return mean
        if low in self.split:
            return self.split[low]
        return mean * self._split_factor(low)

    def curve(self, band_a, band_b):
        key = (band_a, band_b)
        if key not in self.curves:
            self.curves[key] = Curve(self.grid, self.table(band_a, band_b), self.temps)
        return self.curves[key]

    def control(self, vctrl_a, vctrl_b):
        """The weighted control that sets the ring's speed."""
        return self.share_a * np.asarray(vctrl_a, dtype=float) + \
            (1 - self.share_a) * np.asarray(vctrl_b, dtype=float)

    def f(self, vctrl_a, vctrl_b, band_a, band_b, temp_c):
        return self.curve(band_a, band_b).f(self.control(vctrl_a, vctrl_b), temp_c)

    def f_points(self, controls, band_a, band_b, temp_c):
        """f at each (vctrl_a, vctrl_b) pair, as floats."""
        curve = self.curve(band_a, band_b)
        _, rows, low_slope, high_slope = curve._blend(temp_c)
        share = self.share_a
        return [float(curve._point(share * va + (1 - share) * vb, rows, low_slope, high_slope))
                for va, vb in controls]

    def kvco(self, vctrl_a, vctrl_b, band_a, band_b, temp_c):
        """(dF/dvctrl_a, dF/dvctrl_b) in Hz/V."""
        slope = self.curve(band_a, band_b).gain(self.control(vctrl_a, vctrl_b), temp_c)
        return self.share_a * slope, (1 - self.share_a) * slope

    def lock_control(self, f_target, band_a, band_b, temp_c):
        """The common control (both equal) at which the ring runs at f_target, or None outside the grid."""
        curve = self.curve(band_a, band_b)
        fine = np.linspace(self.grid[0], self.grid[-1], 2001)
        above = curve.f(fine, temp_c) >= f_target
        crossings = np.flatnonzero(~above[:-1] & above[1:])
        if above[0] or crossings.size == 0:
            return None

        # Refine the first crossing by bisection between its two fine points
        low, high = fine[crossings[0]], fine[crossings[0] + 1]
        for _ in range(60):
            mid = 0.5 * (low + high)
            if float(curve.f(mid, temp_c)) >= f_target:
                high = mid
            else:
                low = mid
        return 0.5 * (low + high)
