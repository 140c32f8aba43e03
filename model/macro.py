"""Macro model for the co-simulation"""

import numpy as np

from model.phase import Loop

PINS = {
    "n": 31, "band_a": 15, "band_b": 15, "icp": 15,
    "bias_en": 1, "vco_en": 1, "pre": 1, "pfd_en": 1, "div_rst": 1, "bypass": 1,
}


def _pin_value(name, value):
    if name not in PINS:
        raise ValueError(f"the macro has no pin {name!r}")
    try:
        number = int(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"pin {name} takes a whole number, not {value!r}") from error
    if number != value or not 0 <= number <= PINS[name]:
        raise ValueError(f"pin {name} takes 0..{PINS[name]}, not {value!r}")
    return number


class Macro:
    """The analog macro at its pins: codes and enables in, div_clk edges and window flags out."""

    def __init__(self, params):
        self.loop = Loop(params, n=16, band_a=15, band_b=15, icp=0)
        self.window_levels = params["window"]
        self.bypass = 0

        # Power-up state: everything off, the divider held, controls at the preset level
        self.loop.bias_en = self.loop.vco_en = self.loop.pfd_en = 0
        self.loop.div_rst = 1
        self.loop.phase, self.loop.div_target = 0.0, 16.0

    # Pins in

    def set_pins(self, **pins):
        values = {name: _pin_value(name, value) for name, value in pins.items()}
        loop = self.loop
        if "n" in values:
            if values["n"] < 2:
                raise ValueError(f"the divider divides by 2..31, not {values['n']}")
            loop.n = values["n"]
        for name in ("band_a", "band_b", "icp"):
            if name in values:
                setattr(loop, name, values[name])
        if "pre" in values:
            loop.pre = values["pre"]
        if "bypass" in values:
            self.bypass = values["bypass"]
        if "bias_en" in values:
            loop.set_bias_en(values["bias_en"])
        if "vco_en" in values:
            loop.set_vco_en(values["vco_en"])
        if "pfd_en" in values:
            loop.set_pfd_en(values["pfd_en"])
        if "div_rst" in values:
            loop.set_div_rst(values["div_rst"])

    @property
    def temp_c(self):
        return self.loop.temp_c

    @temp_c.setter
    def temp_c(self, value):
        value = float(value)
        if not np.isfinite(value):
            raise ValueError(f"temperature must be finite, is {value!r}")
        self.loop.temp_c = value

    # Time

    @property
    def time(self):
        return self.loop.t

    def run_until(self, t):
        """Advance to t; the div_clk rising edges in (previous time, t]."""
        return list(self.loop.advance(float(t)))

    # Bench faults

    def add_div_edge(self, t):
        """One extra div_clk edge at t (not before the present time); the divider keeps its count."""
        t = float(t)
        if t < self.loop.t:
            raise ValueError(f"an extra edge at {t!r} lies before the present time {self.loop.t!r}")
        self.loop.extra_div.append(t)
        self.loop.extra_div.sort()

    def drop_div_edge(self):
        """Lose the divider's next edge."""
        self.loop.drop_next = True

    # Outputs

    def window(self):
        """(hi, lo, mid): either control above vhi_v, either below vlo_v, vctrl_a above vmid_v."""
        va, vb = self.vctrl_a, self.vctrl_b
        hi = int(max(va, vb) > self.window_levels["vhi_v"])
        lo = int(min(va, vb) < self.window_levels["vlo_v"])
        mid = int(va > self.window_levels["vmid_v"])
        return hi, lo, mid

    @property
    def vctrl_a(self):
        return float(self.loop.x[0])

    @property
    def vctrl_b(self):
        return float(self.loop.x[2])

    @property
    def vc1_a(self):
        return float(self.loop.x[1])

    @property
    def vc1_b(self):
        return float(self.loop.x[3])

    @property
    def f_ring_hz(self):
        return self.loop.frequency()

    @property
    def phase_error_s(self):
        return self.loop.phase_error_s

    @property
    def slips(self):
        return self.loop.slips
