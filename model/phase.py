"""Event-driven phase model of the twin loop"""

import math

import numpy as np

from model.oscillator import Oscillator

# Gauss-Legendre nodes for the ring's phase over one interval
GAUSS_X, GAUSS_W = np.polynomial.legendre.leggauss(6)
GAUSS_POINTS = [(0.5 * (float(x) + 1), float(w)) for x, w in zip(GAUSS_X, GAUSS_W)]

# A pump stops sourcing within this distance of its rail.
COMPLIANCE_V = 0.05

# Pairs within this share of a reference period, in a row, count as lock for the slip counter.
LOCK_SHARE = 0.1
LOCK_PAIRS = 16

# Two event times closer than this are one instant.
TIME_EPS = 1e-16

# A bench may round its time this much below the last one it asked for.
TIME_SLACK = 1e-15

# A run from a given state starts this long before its first edge.
HEAD_START_S = 1e-12


def _phi(rate, tau):
    """(1 - exp(-rate tau)) / rate, tau where rate tau is tiny; broadcasts."""
    rate = np.asarray(rate, dtype=float)
    tau = np.asarray(tau, dtype=float)
    x = rate * tau
    small = np.abs(x) < 1e-9
    safe = np.where(small, 1.0, rate)
    return np.where(small, tau * (1 - 0.5 * x), -np.expm1(-x) / safe)


class Filters:
    """Both R1-C1-C2 filters and r_tie, solved exactly in their modes; state (vctrl_a, vc1_a, vctrl_b, vc1_b)."""

    NODES = {"a": 0, "b": 2}

    def __init__(self, params, preset):
        loop_filter, window = params["filter"], params["window"]
        r1, c1, c2 = loop_filter["r1_ohm"], loop_filter["c1_f"], loop_filter["c2_f"]
        c_out = c2 + params["osc"]["c_ctrl_f"]
        if c_out <= 0:
            raise ValueError("the control nodes carry no capacitance")

        # Assemble the conductance and capacitance matrices
        g = np.zeros((4, 4))
        for i, j, r in ((0, 1, r1), (2, 3, r1), (1, 3, loop_filter["r_tie_ohm"])):
            g[i, i] += 1 / r
            g[j, j] += 1 / r
            g[i, j] -= 1 / r
            g[j, i] -= 1 / r
        self.source = np.zeros(4)
        if preset:
            g_pre = 1 / window["preset_ohm"]
            g[1, 1] += g_pre
            g[3, 3] += g_pre
            self.source[[1, 3]] = g_pre * window["preset_v"]
        cap = np.array([c_out, c1, c_out, c1])
        self.conductance, self.capacitance = g, cap

        # Diagonalise the symmetric form C^-1/2 G C^-1/2
        root = np.sqrt(cap)
        rates, q = np.linalg.eigh(g / np.outer(root, root))
        self.rates = np.maximum(rates, 0.0)
        self.safe_rates = np.where(self.rates > 0, self.rates, 1.0)
        self.rate_list = [float(rate) for rate in self.rates]
        self.to_modes = q.T * root[None, :]
        self.input_to_modes = q.T / root[None, :]
        self.from_modes = q / root[:, None]
        self.from_rows = [[float(m) for m in row] for row in self.from_modes]

    def propagate(self, x0, taus, current, decays=()):
        """States at offsets taus from x0 under a constant node current plus decaying terms.

        decays holds (node current vector at the interval start, decay rate) pairs.
        """
        taus = np.asarray(taus, dtype=float).reshape(-1, 1)
        x = self.rates * taus
        decay = np.exp(-x)

        # The modes' rates are never negative, so _phi reduces to one division by a safe rate
        small = np.abs(x) < 1e-9
        phi = np.where(small, taus * (1 - 0.5 * x), -np.expm1(-x) / self.safe_rates)
        z = decay * (self.to_modes @ x0) + phi * (self.input_to_modes @ (current + self.source))
        for vector, rate in decays:
            z = z + decay * _phi(rate - self.rates, taus) * (self.input_to_modes @ vector)
        return z @ self.from_modes.T

    def controls_at(self, x0, taus, current):
        """(vctrl_a, vctrl_b) at each offset of taus from x0 under a constant current, as floats."""
        start = [float(z) for z in self.to_modes @ x0]
        drive = [float(z) for z in self.input_to_modes @ (current + self.source)]
        rows = (self.from_rows[0], self.from_rows[2])
        out = []
        for tau in taus:
            z = []
            for rate, z0, d in zip(self.rate_list, start, drive):
                x = rate * tau
                phi = tau * (1 - 0.5 * x) if abs(x) < 1e-9 else -math.expm1(-x) / rate
                z.append(math.exp(-x) * z0 + phi * d)
            out.append(tuple(sum(r * m for r, m in zip(row, z)) for row in rows))
        return out

    def state_after(self, x0, tau, current, decays=()):
        """The state at one offset tau from x0, as propagate gives it."""
        if decays:
            return self.propagate(x0, [tau], current, decays)[0]

        # Step the four modes in plain floats: at one offset, numpy's call overhead is most of the cost
        tau = float(tau)
        start = self.to_modes @ x0
        drive = self.input_to_modes @ (current + self.source)
        z = np.empty(4)
        for k, rate in enumerate(self.rate_list):
            x = rate * tau
            phi = tau * (1 - 0.5 * x) if abs(x) < 1e-9 else -math.expm1(-x) / rate
            z[k] = math.exp(-x) * start[k] + phi * drive[k]
        return self.from_modes @ z


class Loop:
    """Detector, twin pumps, filters, ring and divider, advanced event by event."""

    def __init__(self, params, n=16, band_a=7, band_b=7, icp=3, temp_c=None, t0=0.0,
                 controls=None, c1_voltages=None, oscillator=None):
        self.params = params
        self.f_ref = float(params["f_ref_hz"])
        self.t_ref = 1 / self.f_ref
        self.vdd = float(params["vdd"])
        self.oscillator = oscillator or Oscillator(params)
        self.filters = {False: Filters(params, False), True: Filters(params, True)}
        self.temp_c = float(params["temp_c"] if temp_c is None else temp_c)

        # Reset delays beyond the later edge, from the pulse widths measured at the lock offset
        pfd = params["pfd"]
        self.reset_up = max(pfd["on_up_s"] - max(pfd["lock_offset_s"], 0.0), 0.0)
        self.reset_dn = max(pfd["on_dn_s"] - max(-pfd["lock_offset_s"], 0.0), 0.0)

        # Pins
        self.n, self.band_a, self.band_b, self.icp = n, band_a, band_b, icp
        self.bias_en = self.vco_en = self.pfd_en = 1
        self.pre = self.div_rst = 0

        # Filter and ring state
        preset = params["window"]["preset_v"]
        va, vb = controls if controls is not None else (preset, preset)
        c1a, c1b = c1_voltages if c1_voltages is not None else (va, vb)
        self.x = np.array([va, c1a, vb, c1b], dtype=float)
        self.t = float(t0)
        self.phase = 0.0
        self.div_target = float(n)

        # Detector state
        self.up = self.dn = False
        self.up_off = self.dn_off = None
        self.t_up = self.t_dn = None
        self.balance = 0
        self.was_locked, self.last_balance = False, None
        self.in_lock_pairs = 0
        self.phase_error_s = None
        self.slips = 0

        # Reference edges: the true one and the one the detector acts on
        self.next_ref = math.floor(self.t * self.f_ref) + 1
        self.next_ref_seen = math.floor((self.t - self.ref_shift()) * self.f_ref) + 1
        self.next_sample = math.floor(self.t * self.f_ref - 0.5) + 1

        # Bench faults, strikes and logs
        self.extra_div = []
        self.drop_next = False
        self.strikes = []
        self.breaks = []
        self.div_edges = []
        self.pairs = []
        self.ref_log = []

    # Detector and pumps

    def pump_currents(self):
        """One pump's (UP, DN) current at the present icp code."""
        pump = self.params["pump"]
        return pump["i_up_a"][self.icp], pump["i_dn_a"][self.icp]

    def natural_offset(self):
        """Div-after-ref offset at which the pumps' DC currents and reset delays give zero net charge."""
        i_up, i_dn = self.pump_currents()
        offset = (i_dn * self.reset_dn - i_up * self.reset_up) / i_up
        if offset < 0:
            offset = (i_dn * self.reset_dn - i_up * self.reset_up) / i_dn
        return offset

    def ref_shift(self):
        """Delay of the reference as the detector sees it, which puts the zero of net charge at the measured lock offset."""
        return self.params["pfd"]["lock_offset_s"] - self.natural_offset()

    def node_current(self):
        """Pump current into each node for the present switch states."""
        current = np.zeros(4)
        if not (self.pfd_en and self.bias_en):
            return current
        i_up, i_dn = self.pump_currents()
        mismatch = self.params["pump"]["mismatch_ab"]

        # Split the UP current between the pumps by mismatch_ab
        for node, share in (("a", 1 + mismatch / 2), ("b", 1 - mismatch / 2)):
            k = Filters.NODES[node]
            v = self.x[k]
            if self.up and v < self.vdd - COMPLIANCE_V:
                current[k] += i_up * share
            if self.dn and v > COMPLIANCE_V:
                current[k] -= i_dn
        return current

    def _decays(self, t):
        """Strike currents as (node vector, rate) at time t, for strikes already started."""
        terms = []
        for start, node, amplitude, rate in self.strikes:
            if start <= t + TIME_EPS:
                vector = np.zeros(4)
                vector[Filters.NODES[node]] = amplitude * math.exp(-rate * (t - start))
                terms.append((vector, rate))
        return terms

    def add_strike(self, t, node, charge, tau_a, tau_b):
        """Double-exponential current Q / (tau_a - tau_b) (e^(-t/tau_a) - e^(-t/tau_b)) into a pump output."""
        if node not in Filters.NODES:
            raise ValueError(f"a strike goes into pump output 'a' or 'b', not {node!r}")
        if not tau_a > tau_b > 0:
            raise ValueError("a strike needs tau_a > tau_b > 0")
        peak = charge / (tau_a - tau_b)
        self.strikes += [(t, node, peak, 1 / tau_a), (t, node, -peak, 1 / tau_b)]

        # Split the intervals where the strike current moves fast
        self.breaks += [t + k * tau for tau in (tau_b, tau_a) for k in (0.0, 0.25, 0.5, 1, 2, 4, 8, 16)]
        self.breaks.sort()

    # Ring and divider

    def ring_running(self):
        return bool(self.vco_en and self.bias_en)

    def divider_running(self):
        return self.ring_running() and not self.div_rst

    def frequency(self, x=None, temp_c=None):
        if not self.ring_running():
            return 0.0
        x = self.x if x is None else x
        return float(self.oscillator.f(x[0], x[2], self.band_a, self.band_b,
                                       self.temp_c if temp_c is None else temp_c))

    def _cycles(self, tau, current, decays):
        """Ring cycles from the present state over tau seconds."""
        if tau <= 0 or not self.ring_running():
            return 0.0
        if decays:
            nodes = 0.5 * tau * (GAUSS_X + 1)
            states = self.filters[bool(self.pre)].propagate(self.x, nodes, current, decays)
            f = self.oscillator.f(states[:, 0], states[:, 2], self.band_a, self.band_b, self.temp_c)
            return float(0.5 * tau * np.dot(GAUSS_W, f))

        # Without strike terms the six nodes are stepped in plain floats, which costs less than
        # numpy's call overhead on arrays this small
        controls = self.filters[bool(self.pre)].controls_at(self.x, [x * tau for x, _ in GAUSS_POINTS], current)
        if hasattr(self.oscillator, "f_points"):
            f = self.oscillator.f_points(controls, self.band_a, self.band_b, self.temp_c)
        else:
            va, vb = np.array(controls).T
            f = self.oscillator.f(va, vb, self.band_a, self.band_b, self.temp_c)
        return 0.5 * tau * sum(w * float(fk) for (_, w), fk in zip(GAUSS_POINTS, f))

    def _crossing(self, remaining, tau_max, current, decays):
        """Offset within the interval at which the ring has run `remaining` cycles."""
        low, high = 0.0, tau_max
        tau = min(tau_max, remaining / max(self.frequency(), 1.0))
        for _ in range(60):
            error = self._cycles(tau, current, decays) - remaining
            if error > 0:
                high = tau
            else:
                low = tau
            if abs(error) < 1e-9 or high - low < 1e-17:
                break
            state = self.filters[bool(self.pre)].state_after(self.x, tau, current, decays)
            step = tau - error / max(self.frequency(state), 1.0)
            tau = step if low < step < high else 0.5 * (low + high)
        return tau

    # Pins that act on state

    def set_vco_en(self, value):
        if self.ring_running() and not (value and self.bias_en):
            self._park_ring()
        self.vco_en = value

    def set_bias_en(self, value):
        if self.ring_running() and not (value and self.vco_en):
            self._park_ring()
        self.bias_en = value

    def _park_ring(self):
        # The parked ring rests at a defined state: the divider keeps its count of whole cycles
        left = math.ceil(self.div_target - self.phase - 1e-9)
        self.phase = 0.0
        self.div_target = float(max(left, 1))

    def set_div_rst(self, value):
        if self.div_rst and not value:
            self.div_target = math.floor(self.phase + 1e-9) + float(self.n)
        self.div_rst = value

    def set_pfd_en(self, value):
        if not value:
            self._clear_detector()
        elif not self.pfd_en:
            # The logic changes its outputs after a reference edge, so the edge at this instant is missed
            self.next_ref_seen = max(self.next_ref_seen, math.floor(self.t * self.f_ref + 1e-6) + 1)
        self.pfd_en = value

    def _clear_detector(self):
        self.up = self.dn = False
        self.up_off = self.dn_off = None
        self.balance = 0
        self.was_locked, self.last_balance = False, None
        self.in_lock_pairs = 0

    # Events

    def _next_event(self, t_end):
        times = [t_end, self.next_ref * self.t_ref, (self.next_ref_seen * self.t_ref) + self.ref_shift(),
                 (self.next_sample + 0.5) * self.t_ref]
        times += [t for t in (self.up_off, self.dn_off) if t is not None]
        if self.extra_div:
            times.append(self.extra_div[0])
        while self.breaks and self.breaks[0] <= self.t + TIME_EPS:
            self.breaks.pop(0)
        if self.breaks:
            times.append(self.breaks[0])
        return max(min(times), self.t)

    def _pair_done(self):
        """Both flip-flops up: schedule the reset after the later edge, log the pair."""
        self.up_off = self.t + self.reset_up
        self.dn_off = self.t + self.reset_dn
        error = self.t_dn - self.t_up
        self.phase_error_s = error
        self.pairs.append((self.t_up, self.t_dn))
        if abs(error) < LOCK_SHARE * self.t_ref:
            self.in_lock_pairs += 1
        else:
            self.in_lock_pairs = 0

    def _sample_balance(self):
        """Count a slip when the detector's edge balance moves after the loop has locked.

        Two edges of one input between two of the other move the balance of divider less
        reference edges by one. It is read half a period after each reference edge, where a
        locked divider edge never sits. Lock once reached holds through a transient, so a slip
        in a band step's transient counts. After a slip the loop must lock again before the next
        one counts, so that a lost edge and the catch-up that follows it are one slip.
        """
        if not (self.pfd_en and self.bias_en):
            self.was_locked, self.last_balance = False, None
            return
        if self.in_lock_pairs >= LOCK_PAIRS:
            self.was_locked = True
        if self.was_locked and self.last_balance is not None and self.balance != self.last_balance:
            self.slips += 1
            self.was_locked = False
            self.in_lock_pairs = 0
        self.last_balance = self.balance

    def _ref_seen(self, t_ref):
        if not (self.pfd_en and self.bias_en):
            return
        self.balance -= 1
        if self.up or self.up_off is not None:
            return
        self.up, self.t_up = True, t_ref
        if self.dn:
            self._pair_done()

    def _div_seen(self, t_div):
        self.div_edges.append(t_div)
        if not (self.pfd_en and self.bias_en):
            return
        self.balance += 1
        if self.dn or self.dn_off is not None:
            return
        self.dn, self.t_dn = True, t_div
        if self.up:
            self._pair_done()

    def _events_at(self, divided):
        t = self.t
        if divided:
            if self.drop_next:
                self.drop_next = False
            else:
                self._div_seen(t)
        while self.extra_div and self.extra_div[0] <= t + TIME_EPS:
            self._div_seen(self.extra_div.pop(0))
        if self.next_ref * self.t_ref <= t + TIME_EPS:
            self.ref_log.append((self.next_ref * self.t_ref, self.x.copy()))
            self.next_ref += 1
        if self.next_ref_seen * self.t_ref + self.ref_shift() <= t + TIME_EPS:
            self._ref_seen(self.next_ref_seen * self.t_ref)
            self.next_ref_seen += 1
        if (self.next_sample + 0.5) * self.t_ref <= t + TIME_EPS:
            self._sample_balance()
            self.next_sample += 1
        if self.up_off is not None and self.up_off <= t + TIME_EPS:
            self.up, self.up_off = False, None
        if self.dn_off is not None and self.dn_off <= t + TIME_EPS:
            self.dn, self.dn_off = False, None

    def advance(self, t_end):
        """Run to t_end; return the divider edges in (previous time, t_end]."""
        if not t_end >= self.t - TIME_SLACK:
            raise ValueError(f"time runs forward: {t_end!r} is before {self.t!r}")
        first = len(self.div_edges)
        while True:
            # Handle events due now, including a reset with no delay
            self._events_at(False)
            if self.t >= t_end - TIME_EPS:
                break
            t_next = self._next_event(t_end)
            tau = t_next - self.t
            current = self.node_current()
            decays = self._decays(self.t)

            # Find a divider edge inside the interval
            divided = False
            cycles = self._cycles(tau, current, decays)
            if self.divider_running() and self.phase + cycles >= self.div_target:
                tau = self._crossing(self.div_target - self.phase, tau, current, decays)
                divided = True

            # Step the filters and the ring
            self.x = self.filters[bool(self.pre)].state_after(self.x, tau, current, decays)
            if divided:
                self.phase = self.div_target
                self.div_target += self.n
            else:
                self.phase += cycles
            self.t += tau
            if divided:
                self._events_at(True)
        self.t = max(self.t, t_end)
        return self.div_edges[first:]


def run_cycles(params, cycles, n, band_a, band_b, icp, controls, c1_voltages, phase_error_s,
               temp_c=None, strike=None, oscillator=None):
    """Loop from a given state at a reference edge (time 0) for `cycles` reference cycles.

    Returns per-cycle arrays: t_ref_s, error_s (div edge less its reference edge, nan where none),
    vctrl_a, vctrl_b, vc1_a, vc1_b (at each reference edge).
    strike: (t_s, node 'a' or 'b', charge_c, tau_a_s, tau_b_s) or None.
    """
    t_ref = 1 / params["f_ref_hz"]
    oscillator = oscillator or Oscillator(params)

    # Start before the reference as the detector sees it and before the first divider edge,
    # whichever is earlier: a start after either loses that edge and pairs the other with the
    # next cycle's
    shift = Loop(params, n=n, icp=icp, oscillator=oscillator).ref_shift()
    t0 = min(0.0, shift, phase_error_s) - HEAD_START_S
    loop = Loop(params, n=n, band_a=band_a, band_b=band_b, icp=icp, temp_c=temp_c, t0=t0,
                controls=controls, c1_voltages=c1_voltages, oscillator=oscillator)

    # Place the ring so that the first divider edge falls at the given phase error
    loop.phase = n - loop._cycles(phase_error_s - t0, np.zeros(4), ())
    loop.div_target = float(n)
    if strike is not None:
        loop.add_strike(*strike)
    loop.advance((cycles - 0.5) * t_ref)

    refs = np.arange(cycles) * t_ref
    states = {round(t / t_ref): x for t, x in loop.ref_log}
    errors = np.full(cycles, np.nan)
    for t_up, t_dn in loop.pairs:
        k = round(t_up / t_ref)
        if 0 <= k < cycles:
            errors[k] = t_dn - t_up
    table = np.array([states.get(k, np.full(4, np.nan)) for k in range(cycles)])
    return {"t_ref_s": refs, "error_s": errors, "vctrl_a": table[:, 0], "vc1_a": table[:, 1],
            "vctrl_b": table[:, 2], "vc1_b": table[:, 3], "loop": loop}
