"""Model against the transistor settling run"""

import numpy as np

from model.phase import run_cycles

START_CYCLE = 2


class LinearOscillator:
    """f = f0 + ka (vctrl_a - v0) + kb (vctrl_b - v0), the settling run's behavioural ring."""

    def __init__(self, f0_hz, v0, ka_hz_per_v, kb_hz_per_v):
        self.f0, self.v0, self.ka, self.kb = float(f0_hz), float(v0), float(ka_hz_per_v), float(kb_hz_per_v)
        if not (self.f0 > 0 and self.ka > 0 and self.kb > 0):
            raise ValueError("the behavioural ring needs a positive frequency and gains")

    def f(self, vctrl_a, vctrl_b, band_a, band_b, temp_c):
        return self.f0 + self.ka * (np.asarray(vctrl_a, dtype=float) - self.v0) + \
            self.kb * (np.asarray(vctrl_b, dtype=float) - self.v0)

    def kvco(self, vctrl_a, vctrl_b, band_a, band_b, temp_c):
        return self.ka, self.kb


def _series(values, name, length=None):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < START_CYCLE + 3 or not np.all(np.isfinite(array)):
        raise ValueError(f"{name} must hold at least {START_CYCLE + 3} finite per-cycle values")
    if length is not None and array.size != length:
        raise ValueError(f"{name} holds {array.size} cycles, the phase errors {length}")
    return array


def model_run(params, errors_s, vctrl_a, vctrl_b, vc1_a, vc1_b, n, band_a, band_b, icp,
              oscillator=None, temp_c=None):
    """The model started from the third cycle's state, over the run's remaining cycles."""
    errors = _series(errors_s, "errors_s")
    state = {name: _series(values, name, errors.size) for name, values in
             (("vctrl_a", vctrl_a), ("vctrl_b", vctrl_b), ("vc1_a", vc1_a), ("vc1_b", vc1_b))}
    k = START_CYCLE
    return run_cycles(params, errors.size - k, n, band_a, band_b, icp,
                      (state["vctrl_a"][k], state["vctrl_b"][k]),
                      (state["vc1_a"][k], state["vc1_b"][k]), errors[k],
                      temp_c=temp_c, oscillator=oscillator)


def model_error_pct(params, errors_s, vctrl_a, vctrl_b, vc1_a, vc1_b, n, band_a, band_b, icp,
                    oscillator=None, temp_c=None):
    """Largest difference of the two runs' errors, each from its own final phase, as a share of the third cycle's."""
    run = model_run(params, errors_s, vctrl_a, vctrl_b, vc1_a, vc1_b, n, band_a, band_b, icp,
                    oscillator, temp_c)
    model = run["error_s"]
    if not np.all(np.isfinite(model)):
        raise ValueError("the model lost a divider edge in the compared cycles")
    measured = np.asarray(errors_s, dtype=float)[START_CYCLE:]
    measured = measured - measured[-1]
    model = model - model[-1]
    if abs(measured[0]) < 1e-15:
        raise ValueError("the run's error at its third cycle equals its final one: nothing to compare")
    return float(100 * np.abs(model - measured).max() / abs(measured[0]))
