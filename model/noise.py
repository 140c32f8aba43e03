"""Jitter budget"""

import numpy as np

from model import linear
from model.oscillator import Oscillator
from model.phase import Filters

BAND_HZ = (10e3, 125e6)
POINTS = 2001
LABEL = "model estimate"
SOURCES = ("vco", "pump", "r1", "pfd_div", "reference")


def spectrum(offsets, values, f, log_values=True):
    """Values at f, straight in log-log (or in dB over log f) and extended along the end slopes."""
    x = np.log10(np.asarray(offsets, dtype=float))
    y = np.asarray(values, dtype=float)
    if log_values:
        y = np.log10(np.maximum(y, 1e-300))
    fx = np.log10(np.asarray(f, dtype=float))
    if x.size == 1:
        out = np.full(fx.shape, y[0])
    else:
        out = np.interp(fx, x, y)
        low, high = fx < x[0], fx > x[-1]
        out[low] = y[0] + (fx[low] - x[0]) * (y[1] - y[0]) / (x[1] - x[0])
        out[high] = y[-1] + (fx[high] - x[-1]) * (y[-1] - y[-2]) / (x[-1] - x[-2])
    return 10 ** out if log_values else out


def integrate(f, psd):
    """Integral of a single-sided PSD over f (trapezoids)."""
    return float(np.trapezoid(psd, f))


def jitter_s(f, s_phi_rad2, f_out):
    """rms jitter in seconds of a single-sided output phase PSD."""
    return np.sqrt(integrate(f, s_phi_rad2)) / (2 * np.pi * f_out)


class Transfers:
    """Output phase per unit source through the twin filters, for one loop."""

    def __init__(self, params, ka, kb, icp, n):
        self.filters = Filters(params, preset=False)
        self.ka, self.kb, self.icp, self.n = ka, kb, icp, n
        self.t_ref = 1 / params["f_ref_hz"]
        self.r1 = params["filter"]["r1_ohm"]

    def _controls(self, s, inputs):
        """(vctrl_a, vctrl_b) per unit of each input current vector, at each s."""
        g, c = self.filters.conductance, self.filters.capacitance
        out = []
        for sk in s:
            z = np.linalg.solve(g + sk * np.diag(c), inputs)
            out.append(z[[0, 2]])
        return np.array(out)

    def _to_phase(self, s, controls):
        """Output phase in rad per unit input: 2 pi (ka va + kb vb) / s."""
        return 2 * np.pi * (self.ka * controls[:, 0] + self.kb * controls[:, 1]) / s[:, None]

    def responses(self, f):
        """Open-loop gain, and closed-loop output phase per unit of each source."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        inputs = np.zeros((4, 5))
        inputs[0, 0] = inputs[2, 0] = 1.0                           # both pumps together
        inputs[0, 1] = 1.0                                          # pump A alone
        inputs[2, 2] = 1.0                                          # pump B alone
        inputs[0, 3], inputs[1, 3] = 1 / self.r1, -1 / self.r1     # R1 of filter A
        inputs[2, 4], inputs[3, 4] = 1 / self.r1, -1 / self.r1     # R1 of filter B
        phase = self._to_phase(s, self._controls(s, inputs))
        loop = self.icp * phase[:, 0] / (2 * np.pi * self.n) * np.exp(-s * self.t_ref / 2)
        sensitivity = 1 / (1 + loop)
        return {"loop": loop,
                "vco": sensitivity,
                "pump": (phase[:, 1] * sensitivity, phase[:, 2] * sensitivity),
                "r1": (phase[:, 3] * sensitivity, phase[:, 4] * sensitivity),
                "input": self.n * loop * sensitivity}


def output_spectra(params, row, f):
    """Single-sided output phase PSD (rad^2/Hz) of each source, for the loop of one N."""
    noise = params["noise"]
    f_out = row["n"] * params["f_ref_hz"]
    transfers = Transfers(params, row["kvco_a_hz_per_v"], row["kvco_b_hz_per_v"], row["icp_a"], row["n"])
    h = transfers.responses(f)

    # Scale the free-running ring's noise from its measured carrier to this output
    vco = noise["vco"]
    s_vco = 2 * 10 ** (spectrum(vco["offset_hz"], vco["l_dbc_hz"], f, log_values=False) / 10)
    s_vco = s_vco * (f_out / vco["f_carrier_hz"]) ** 2

    # Each pump and each R1 is its own source
    s_pump = spectrum(noise["pump"]["offset_hz"], noise["pump"]["i_a2_per_hz"], f)
    s_r1 = spectrum(noise["r1"]["offset_hz"], noise["r1"]["v2_per_hz"], f)
    s_pfd = spectrum(noise["pfd_div"]["offset_hz"], noise["pfd_div"]["s_rad2_per_hz"], f)
    s_ref = np.full(f.shape, 2 * 10 ** (noise["ref_floor_dbc_hz"] / 10))
    return {
        "vco": s_vco * np.abs(h["vco"]) ** 2,
        "pump": s_pump * (np.abs(h["pump"][0]) ** 2 + np.abs(h["pump"][1]) ** 2),
        "r1": s_r1 * (np.abs(h["r1"][0]) ** 2 + np.abs(h["r1"][1]) ** 2),
        "pfd_div": s_pfd * np.abs(h["input"]) ** 2,
        "reference": s_ref * np.abs(h["input"]) ** 2,
    }


def budget_at(params, row, points=POINTS):
    """Jitter in ps of each source and their root sum of squares, for the loop of one N."""
    f = np.logspace(np.log10(BAND_HZ[0]), np.log10(BAND_HZ[1]), points)
    f_out = row["n"] * params["f_ref_hz"]
    spectra = output_spectra(params, row, f)
    parts = {name: jitter_s(f, spectra[name], f_out) * 1e12 for name in SOURCES}
    return {"n": row["n"], "band": row["band"], "by_source_ps": parts,
            "total_ps": float(np.sqrt(sum(value ** 2 for value in parts.values())))}


def worst(rows):
    if not rows:
        raise ValueError("no jitter budget to judge")
    return max(rows, key=lambda row: row["total_ps"])


def budget(params, ns=linear.N_RANGE, temp_c=None):
    """The budget at every N, and the worst N; an estimate, since the kit has no noise parameters."""
    if "noise" not in params:
        raise ValueError("the parameter file holds no noise figures")
    oscillator = Oscillator(params)
    rows = [budget_at(params, linear.loop_at(params, n, temp_c, oscillator)) for n in ns]
    top = worst(rows)
    return {"jitter_rms_ps": top["total_ps"], "jitter_n": top["n"], "by_source_ps": top["by_source_ps"],
            "rows": rows, "label": LABEL, "note": params["noise"]["note"]}
