"""Closed loop at one corner: preset from block runs, a settling run, then ten cycles on transistors."""

import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wtr import decks, measure, spice  # noqa: E402

N = 16
F_OUT = 4.0e9
F_REF = 250e6
T_REF = 1 / F_REF
ICP_CODE = 3
SETTLE_CYCLES = 70
TRANSISTOR_CYCLES = 10
SETTLE_ERROR = 100e-12
START_ERROR = 30e-12
# The settling run has no ring or mux logic, so it takes a longer step than the whole loop
SETTLE_STEPS = (6e-12, 4e-12, 2.5e-12)


def say(text):
    print(f"# {text}", flush=True)


# Preset: band and control for 4.0 GHz, and the oscillator gain there

def find_band(corner, folder):
    """Band whose mid-window frequency is nearest to F_OUT: a binary search, then its neighbour."""
    mid = 0.5 * corner.vdd
    low, high, seen = 0, 15, {}

    def f_at(code):
        if code not in seen:
            seen[code] = decks.osc_frequency(corner, folder / f"band{code:02d}", code, code, mid, mid)
            say(f"band {code:2d} at mid window: {seen[code] / 1e9:.3f} GHz")
        return seen[code]

    while low < high:
        code = (low + high) // 2
        if f_at(code) > F_OUT:  # code 0 is fastest
            low = code + 1
        else:
            high = code
    best = min((c for c in (low - 1, low, low + 1) if 0 <= c <= 15), key=lambda c: abs(f_at(c) - F_OUT))
    return best, f_at(best)


def find_control(corner, folder, band):
    """Control voltage (both controls equal) for F_OUT, by secant steps from the window's middle."""
    v = [0.45 * corner.vdd, 0.55 * corner.vdd]
    f = [decks.osc_frequency(corner, folder / f"ctl{k}", band, band, x, x) for k, x in enumerate(v)]
    for k in range(2, 6):
        slope = (f[-1] - f[-2]) / (v[-1] - v[-2])
        if slope <= 0:
            raise spice.SimulationError("frequency does not rise with the control voltage")
        x = float(np.clip(v[-1] + (F_OUT - f[-1]) / slope, 0.2 * corner.vdd, 0.8 * corner.vdd))
        v.append(x)
        f.append(decks.osc_frequency(corner, folder / f"ctl{k}", band, band, x, x))
        say(f"control {x:.4f} V: {f[-1] / 1e9:.4f} GHz")
        if abs(f[-1] - F_OUT) < 2e6:
            break
    return v[-1], f[-1]


def gains(corner, folder, band, v0, f0, dv=0.02):
    """Oscillator gain of each control alone (Hz/V), from a step of dv on one control."""
    fa = decks.osc_frequency(corner, folder / "gain_a", band, band, v0 + dv, v0)
    fb = decks.osc_frequency(corner, folder / "gain_b", band, band, v0, v0 + dv)
    return (fa - f0) / dv, (fb - f0) / dv


# Common bench parts around the analog blocks

def controls(band):
    """Control bits of the macro for N, the band and the pump code, each through 1 kOhm."""
    lines = [
        "Vdd_bench vdd_bench 0 {vdd}",
        decks.bits("bn", N, 5, "n"),
        decks.bits("bba", band, 4, "band_a"), decks.bits("bbb", band, 4, "band_b"),
        decks.bits("bicp", ICP_CODE, 4, "icp"),
        "Rbias_en bias_en vdd_bench 1k",
        "Rpre pre 0 1k", "Rbypass bypass 0 1k", "Rvwin vwin_clk 0 1k",
        # Detector and pumps run from the start: the operating point with the pumps disabled
        # does not converge (doc/failures.md), and a run started in lock needs them on.
        "Rpfd_en pfd_en vdd_bench 1k",
    ]
    return "\n".join(lines)


def reference(first_edge):
    """The reference pad driven through 50 Ohm with 30 ps edges."""
    return "\n".join([
        f"Vref ref_src 0 pulse(0 {{vdd}} {first_edge - 15e-12:.6e} 30p 30p {T_REF / 2 - 30e-12:.6e} {T_REF:.6e})",
        "Rref ref_src ref_in 50"])


# Run 1: settling, with a behavioural oscillator and divider fitted at this corner

BEHAVIOURAL_VCO = """
* behavioural oscillator and divider: divided phase x (cycles) from the control deviations
* The integrator is scaled to 1 pF and switched on after the operating point, so that no
* large current flows before the controls take their initial values. The divider's own delay
* is left out: inside the loop it moves the ring's phase, not the phase at the detector.
Bphase 0 xph i={{1e-12*u(time)*({ka:.6e}*(v(vctrl_a)-{v0:.6f})+{kb:.6e}*(v(vctrl_b)-{v0:.6f}))/{n}}}
Cphase xph 0 1p
Rphase xph 0 1e15
Bdiv div_ideal 0 v={{vdd/2*(1-tanh(20*sin(2*pi*({f0:.9e}/{n}*(time-{t0:.6e})+v(xph)-0.25))))}}
Rdivbuf div_ideal div_mid 2k
Xdivsplit div_mid div_mid divp divn vdd_bench 0 hinv
* ring gate load on the controls
Cload_a vctrl_a 0 2f
Cload_b vctrl_b 0 2f
"""


def settle_deck(corner, netlist, band, v0, f0, ka, kb, data, step):
    # Divider edges fall a quarter period after the phase origin t0, by the -0.25 in Bdiv
    t0 = 1e-9
    first_ref = t0 + T_REF / 4 - SETTLE_ERROR
    stop = first_ref + SETTLE_CYCLES * T_REF
    vco = BEHAVIOURAL_VCO.format(ka=ka, kb=kb, v0=v0, n=N, f0=f0, t0=t0)
    return "\n".join([
        "* closed loop settling run: transistor detector, pumps, filters and bias",
        spice.header(corner), netlist, decks.DRIVER,
        "Vdd vdd 0 {vdd}",
        controls(band),
        reference(first_ref),
        "Xref ref_in refp refn vdd 0 refbuf",
        "Xpfd refp refn divp divn pfd_en up_bp dn_n up_p up_n dn_p vdd 0 pfd",
        "Xbias bias_en icp0 icp1 icp2 icp3 icp0 icp1 icp2 icp3 pbias_a nbias_a pbias_b nbias_b vpre vhi_ref vlo_ref vdd 0 bias",
        "Xpump_a up_bp dn_n pfd_en icp0 icp1 icp2 icp3 pbias_a nbias_a vctrl_a vdd 0 pump",
        "Xpump_b up_bp dn_n pfd_en icp0 icp1 icp2 icp3 pbias_b nbias_b vctrl_b vdd 0 pump",
        "Xfilter_a vctrl_a c1node_a vdd 0 filter",
        "Xfilter_b vctrl_b c1node_b vdd 0 filter",
        "Rtie c1node_a c1node_b {10k*rspread}",
        "Xpreset pre vpre c1node_a c1node_b vdd 0 preset",
        vco,
        f".ic v(vctrl_a)={v0:.6f} v(vctrl_b)={v0:.6f} v(c1node_a)={v0:.6f} v(c1node_b)={v0:.6f} v(xph)=0",
        decks.SOLVER,
        f".tran 2p {stop:.6e} 0 {step:.3e}",
        ".control", "run",
        f"wrdata {data} v(refp) v(divp) v(vctrl_a) v(vctrl_b)",
        ".endc", ".end", ""])


def settle(corner, netlist, folder, band, v0, f0, ka, kb):
    started = clock.time()
    spice.run_stepped(lambda step: settle_deck(corner, netlist, band, v0, f0, ka, kb, "settle.txt", step),
                      SETTLE_STEPS, folder, "settle", timeout=7200)
    say(f"settling run: {clock.time() - started:.0f} s")
    t, w = spice.read_wrdata(folder / "settle.txt", ["refp", "divp", "vctrl_a", "vctrl_b"])
    level = corner.vdd / 2
    errors = measure.phase_errors(measure.crossings(t, w["refp"], level), measure.crossings(t, w["divp"], level))
    say("phase error every 10th cycle (ps): " + " ".join(f"{e * 1e12:.1f}" for e in errors[::10]))
    return errors, w["vctrl_a"][-1], w["vctrl_b"][-1]


# Run 2: ten reference cycles with every block on transistors, started in lock

def top_deck(corner, netlist, band, va, vb, c1a, c1b, first_ref, stop, data, step):
    return "\n".join([
        "* whole loop on transistors",
        spice.header(corner), netlist, decks.DRIVER,
        "Vdd vdd 0 {vdd}",
        controls(band),
        reference(first_ref) if first_ref else "Rref ref_in 0 1k",
        "Vvco vco_src 0 pwl(0 0 100p 0 130p {vdd})",
        "Xvco_a vco_src vco_mid vdd_bench 0 benchdrv", "Xvco_b vco_mid vco_en vdd_bench 0 benchdrv",
        "Vrst rst_src 0 pwl(0 {vdd} 1n {vdd} 1.03n 0)",
        "Xrst_a rst_src rst_mid vdd_bench 0 benchdrv", "Xrst_b rst_mid div_rst vdd_bench 0 benchdrv",
        "Xdut ref_in clk_out div_clk n0 n1 n2 n3 n4",
        "+ band_a0 band_a1 band_a2 band_a3 band_b0 band_b1 band_b2 band_b3 icp0 icp1 icp2 icp3",
        "+ bias_en vco_en pre pfd_en div_rst bypass vwin_clk vhi vlo vdd 0 wettwinring",
        "Cclk clk_out 0 50f", "Cdiv div_clk 0 2f",
        f".ic v(xdut.vctrl_a)={va:.6f} v(xdut.vctrl_b)={vb:.6f} v(xdut.c1node_a)={c1a:.6f} v(xdut.c1node_b)={c1b:.6f}",
        decks.SOLVER,
        f".tran 2p {stop:.6e} 0 {step:.3e}",
        ".control", "run",
        f"wrdata {data} v(xdut.refp) v(xdut.divp) v(xdut.div_tap) v(xdut.vctrl_a) v(xdut.vctrl_b)"
        " v(xdut.c1node_a) v(xdut.c1node_b) i(vdd)",
        ".endc", ".end", ""])


def transistors(corner, netlist, folder, band, va, vb, ka, kb):
    level = corner.vdd / 2
    names = ["refp", "divp", "div_tap", "vctrl_a", "vctrl_b", "c1node_a", "c1node_b", "idd"]

    # Find the first divider edge with no reference: nothing acts on the loop before that edge
    started = clock.time()
    spice.run_stepped(lambda step: top_deck(corner, netlist, band, va, vb, va, vb, None, 3e-9, "probe.txt", step),
                      decks.MAX_STEPS, folder, "probe", timeout=7200)
    t, w = spice.read_wrdata(folder / "probe.txt", names)
    div_edges = measure.crossings(t, w["divp"], level)
    div_edges = div_edges[div_edges > 1.03e-9]
    if len(div_edges) < 1:
        raise spice.SimulationError("the divider gave no edge in the probe run")
    say(f"probe run: {clock.time() - started:.0f} s, first divider edge {div_edges[0] * 1e9:.3f} ns")

    # Reference edges one start error ahead of the divider
    first_ref = div_edges[0] - START_ERROR
    stop = first_ref + (TRANSISTOR_CYCLES + 0.5) * T_REF
    started = clock.time()
    spice.run_stepped(lambda step: top_deck(corner, netlist, band, va, vb, va, vb, first_ref, stop, "loop.txt", step),
                      decks.MAX_STEPS, folder, "loop", timeout=7200)
    say(f"transistor run: {clock.time() - started:.0f} s")
    t, w = spice.read_wrdata(folder / "loop.txt", names)

    ref_edges = measure.crossings(t, w["refp"], level)
    ref_edges = ref_edges[ref_edges > first_ref - T_REF / 2]
    div_all = measure.crossings(t, w["divp"], level)
    div_edges = div_all[div_all > 1.03e-9]
    tap_edges = measure.crossings(t, w["div_tap"], level)
    counts = measure.counts_between(div_edges, tap_edges)
    paired, partners = measure.phase_pairs(ref_edges, div_edges)
    errors = partners - paired

    # Net pump charge of each cycle, from both filters' stored charge
    r1, c1, c2 = decks.filter_values(netlist)
    c1, c2 = c1 * corner.cspread, c2 * corner.cspread
    stored = c1 * (w["c1node_a"] + w["c1node_b"]) + c2 * (w["vctrl_a"] + w["vctrl_b"])
    bounds = np.concatenate([paired - T_REF / 2, [paired[-1] + T_REF / 2]])
    bounds = bounds[bounds <= t[-1]]
    charge = np.diff(np.interp(bounds, t, stored))
    judged = min(len(charge), len(errors))
    signs = measure.sign_errors(errors[:judged], charge[:judged], deadband=1e-12)
    say("phase error by cycle (ps): " + " ".join(f"{e * 1e12:.1f}" for e in errors))
    say("net charge by cycle (fC): " + " ".join(f"{q * 1e15:.1f}" for q in charge))
    say("counts by cycle: " + " ".join(str(int(c)) for c in counts))

    # Power over the last five reference cycles, and the spur from the control ripple
    t1 = ref_edges[-1]
    t0 = t1 - 5 * T_REF
    power = measure.average_power(t, np.full_like(t, corner.vdd), -w["idd"], t0, t1)
    weighted = (ka * w["vctrl_a"] + kb * w["vctrl_b"]) / (ka + kb)
    spur = measure.spur_dbc(t, weighted, t0, t1, F_REF, ka + kb)
    return {"count_errors": measure.count_errors(counts, N), "sign_errors": signs, "power_mw": power * 1e3,
            "ref_spur_dbc": spur, "cycles_judged": judged}


def main():
    corner = spice.Corner.from_environment()
    folder = spice.workdir("loop")
    netlist = decks.netlist("refbuf", "pfd", "divider", "vco", "outbuf", "wettwinring")
    say(f"corner {corner.name}: {corner.process}, {corner.vdd} V, {corner.temp} C")

    band, f_mid = find_band(corner, folder)
    v0, f0 = find_control(corner, folder, band)
    ka, kb = gains(corner, folder, band, v0, f0)
    print(f"preset_band = {band}")
    print(f"preset_vctrl_v = {v0:.4f}")
    print(f"preset_f_ghz = {f0 / 1e9:.4f}")
    print(f"kvco_a_ghz_per_v = {ka / 1e9:.4f}")
    print(f"kvco_b_ghz_per_v = {kb / 1e9:.4f}")

    errors, va, vb = settle(corner, netlist, folder, band, v0, f0, ka, kb)
    largest, wander = measure.lock_figures(errors, last=20)
    print(f"lock_error_ps = {largest * 1e12:.2f}")
    print(f"lock_wander_ps = {wander * 1e12:.2f}")
    print(f"vctrl_diff_mv = {abs(va - vb) * 1e3:.3f}")

    figures = transistors(corner, netlist, folder, band, va, vb, ka, kb)
    for name in ("count_errors", "sign_errors"):
        print(f"{name} = {figures[name]}")
    print(f"power_mw = {figures['power_mw']:.3f}")
    print(f"ref_spur_dbc = {figures['ref_spur_dbc']:.1f}")
    print(f"cycles_judged = {figures['cycles_judged']}")


if __name__ == "__main__":
    main()
