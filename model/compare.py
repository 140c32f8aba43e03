"""Model against the transistor runs"""

import numpy as np

from model.phase import run_cycles

START_CYCLE = 2


class LinearOscillator:
    """f = f0 + ka (vctrl_a - v0) + kb (vctrl_b - v0), a ring fitted as a line."""

    def __init__(self, f0_hz, v0, ka_hz_per_v, kb_hz_per_v):
        self.f0, self.v0, self.ka, self.kb = float(f0_hz), float(v0), float(ka_hz_per_v), float(kb_hz_per_v)
        if not (self.f0 > 0 and self.ka > 0 and self.kb > 0):
            raise ValueError("the behavioural ring needs a positive frequency and gains")

    def f(self, vctrl_a, vctrl_b, band_a, band_b, temp_c):
        return self.f0 + self.ka * (np.asarray(vctrl_a, dtype=float) - self.v0) + \
            self.kb * (np.asarray(vctrl_b, dtype=float) - self.v0)

    def kvco(self, vctrl_a, vctrl_b, band_a, band_b, temp_c):
        return self.ka, self.kb


def _series(values, name, length=None, least=START_CYCLE + 3):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < least or not np.all(np.isfinite(array)):
        raise ValueError(f"{name} must hold at least {least} finite per-cycle values")
    if length is not None and array.size != length:
        raise ValueError(f"{name} holds {array.size} cycles, the phase errors {length}")
    return array


def _run_from(params, errors, first, states, n, band_a, band_b, icp, oscillator, temp_c):
    """The model from cycle `first`'s controls, C1 voltages and phase error, over the remaining cycles."""
    state = {name: _series(values, name, errors.size) for name, values in states.items()}
    return run_cycles(params, errors.size - first, n, band_a, band_b, icp,
                      (state["vctrl_a"][first], state["vctrl_b"][first]),
                      (state["vc1_a"][first], state["vc1_b"][first]), errors[first],
                      temp_c=temp_c, oscillator=oscillator)


def _finite(model):
    if not np.all(np.isfinite(model)):
        raise ValueError("the model lost a divider edge in the compared cycles")
    return model


def model_run(params, errors_s, vctrl_a, vctrl_b, vc1_a, vc1_b, n, band_a, band_b, icp,
              oscillator=None, temp_c=None):
    """The model started from the settling run's third cycle, over the run's remaining cycles."""
    errors = _series(errors_s, "errors_s")
    states = {"vctrl_a": vctrl_a, "vctrl_b": vctrl_b, "vc1_a": vc1_a, "vc1_b": vc1_b}
    return _run_from(params, errors, START_CYCLE, states, n, band_a, band_b, icp, oscillator, temp_c)


def settle_error_pct(params, errors_s, vctrl_a, vctrl_b, vc1_a, vc1_b, n, band_a, band_b, icp,
                     oscillator=None, temp_c=None):
    """Largest difference of the two runs' errors, each from its own final phase, as a share of the third cycle's."""
    run = model_run(params, errors_s, vctrl_a, vctrl_b, vc1_a, vc1_b, n, band_a, band_b, icp,
                    oscillator, temp_c)
    model = _finite(run["error_s"])
    measured = np.asarray(errors_s, dtype=float)[START_CYCLE:]
    measured = measured - measured[-1]
    model = model - model[-1]
    if abs(measured[0]) < 1e-15:
        raise ValueError("the run's error at its third cycle equals its final one: nothing to compare")
    return float(100 * np.abs(model - measured).max() / abs(measured[0]))


def step_run(params, errors_s, step_cycle, vctrl_a, vctrl_b, vc1_a, vc1_b, n, band_a, band_b, icp,
             oscillator=None, temp_c=None):
    """The model started from the step cycle's state, over the run's remaining cycles."""
    errors = _series(errors_s, "errors_s", least=3)
    if isinstance(step_cycle, bool) or not isinstance(step_cycle, (int, np.integer)) \
            or not 0 <= step_cycle <= errors.size - 2:
        raise ValueError(f"the step cycle must leave two cycles of the {errors.size} to compare, is {step_cycle!r}")
    states = {"vctrl_a": vctrl_a, "vctrl_b": vctrl_b, "vc1_a": vc1_a, "vc1_b": vc1_b}
    return _run_from(params, errors, int(step_cycle), states, n, band_a, band_b, icp, oscillator, temp_c)


def step_error_pct(params, errors_s, step_cycle, step_s, vctrl_a, vctrl_b, vc1_a, vc1_b, n, band_a, band_b, icp,
                   oscillator=None, temp_c=None):
    """Largest difference of the model and the run from the step on, as a share of the step."""
    if not (np.isfinite(step_s) and abs(step_s) > 1e-15):
        raise ValueError(f"the reference step must be finite and not zero, is {step_s!r}")
    run = step_run(params, errors_s, step_cycle, vctrl_a, vctrl_b, vc1_a, vc1_b, n, band_a, band_b, icp,
                   oscillator, temp_c)
    model = _finite(run["error_s"])
    measured = np.asarray(errors_s, dtype=float)[step_cycle:]
    return float(100 * np.abs(model - measured).max() / abs(step_s))


def model_error_pct(settle_pct, step_pct):
    """The larger of the settling and the step comparisons."""
    parts = np.array([settle_pct, step_pct], dtype=float)
    if not np.all(np.isfinite(parts)) or np.any(parts < 0):
        raise ValueError(f"the comparisons must be finite shares, are {settle_pct!r} and {step_pct!r}")
    return float(parts.max())
