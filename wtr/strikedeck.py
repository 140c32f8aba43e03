"""Strike deck: the rings, outbuf and divider in open loop"""

from collections import namedtuple
from pathlib import Path

import numpy as np

from . import decks, lockpoint, measure, spice, strikes

N = 16
F_OUT = 4.0e9
F_REF = 250e6
T_REF = 1 / F_REF

# Start-up: the rings leave rest at EN_AT, the divider is released at RELEASE_AT
EN_AT = 0.1e-9
RELEASE_AT = 1.0e-9
REF_FIRST = 0.5e-9

# Strike current returns through one sense source, so the waveform shows every strike's charge
RETURN = "strike_return"
SENSE = "vstrike"

PROBES = ["clk_out", "div_tap", "divp", "divn", "div_clk"]
NAMES = PROBES + ["strike"]

CELLS = ("vco", "outbuf", "divider")

# The divider's loads in the macro: a detector flip-flop on divp and divn, the logic's clock pin
DIVIDER_LOADS = ["Xpfd_load vdd vdd divp divn 0 0 pqp pqn vdd 0 hdff", "Cdiv div_clk 0 2f"]

Strike = namedtuple("Strike", "node time polarity")
LockPoint = namedtuple("LockPoint", "band control frequency")


def netlist():
    """Leaf cells and the vco, outbuf and divider above them."""
    return decks.netlist(*CELLS)


def tie():
    """The macro's own r_tie line, so the deck follows its value."""
    lines = [line for line in spice.cells(["wettwinring"]).splitlines() if line.lower().startswith("rtie ")]
    if len(lines) != 1:
        raise spice.SimulationError(f"the macro has {len(lines)} Rtie lines, one expected")
    words = lines[0].split()
    if words[1:3] != ["c1node_a", "c1node_b"]:
        raise spice.SimulationError(f"the macro's Rtie joins {words[1:3]}, not the C1 nodes")
    return lines[0].split("$")[0].strip()


def lock_point(corner, folder, workers=1):
    """Band and control voltage for F_OUT on the oscillator deck, by the loop bench's search."""
    band, _ = lockpoint.find_band(corner, folder, f_out=F_OUT)
    control, frequency = lockpoint.find_control(corner, folder, band, f_out=F_OUT, workers=workers)
    return LockPoint(band, control, frequency)


def strike_lines(listed):
    """One double-exponential source a strike, each returning through the sense source."""
    lines = [f"{SENSE} {RETURN} 0 0"]
    for k, strike in enumerate(listed):
        words = strikes.source(f"strike{k}", strike.node, strike.time, strike.polarity).split()
        words[1:3] = [RETURN if word == "0" else word for word in words[1:3]]
        lines.append(" ".join(words))
    return lines


def circuit(corner, cells, lock, listed=()):
    """The open-loop circuit: controls held by both filters, ref, en and div_rst through drivers."""
    v = lock.control
    return "\n".join([
        "* rings, outbuf and divider with both filters, open loop",
        spice.header(corner), cells, decks.DRIVER,
        "Vdd vdd 0 {vdd}",
        "Vdd_bench vdd_bench 0 {vdd}",
        "",
        "* band and division ratio",
        decks.bits("bba", lock.band, 4, "band_a"), decks.bits("bbb", lock.band, 4, "band_b"),
        "* Each band bit carries 5 fF, as the logic's output stage would: with the 1 kOhm source",
        "* alone, gear collapses its step at ff -40 C where a strike lands (trouble at band_a0).",
        *[f"Cband_{ring}{k} band_{ring}{k} 0 5f" for ring in "ab" for k in range(4)],
        decks.bits("bn", N, 5, "n"),
        "Rbypass bypass 0 1k",
        "",
        "* filters and tie, charged to the lock control",
        "Xfilter_a vctrl_a c1node_a vdd 0 filter",
        "Xfilter_b vctrl_b c1node_b vdd 0 filter",
        tie(),
        f".ic v(vctrl_a)={v:.6f} v(vctrl_b)={v:.6f} v(c1node_a)={v:.6f} v(c1node_b)={v:.6f}",
        "",
        "* en, reference and div_rst through bench drivers",
        f"Ven en_src 0 pwl(0 0 {EN_AT:.4e} 0 {EN_AT + 30e-12:.4e} {{vdd}})",
        "Xen_a en_src en_mid vdd_bench 0 benchdrv", "Xen_b en_mid vco_en vdd_bench 0 benchdrv",
        f"Vref ref_src 0 pulse(0 {{vdd}} {REF_FIRST:.4e} 30p 30p {T_REF / 2 - 30e-12:.6e} {T_REF:.6e})",
        "Xref_a ref_src ref_mid vdd_bench 0 benchdrv", "Xref_b ref_mid ref vdd_bench 0 benchdrv",
        f"Vrst rst_src 0 pwl(0 {{vdd}} {RELEASE_AT:.4e} {{vdd}} {RELEASE_AT + 30e-12:.4e} 0)",
        "Xrst_a rst_src rst_mid vdd_bench 0 benchdrv", "Xrst_b rst_mid div_rst vdd_bench 0 benchdrv",
        "",
        "* blocks, named as in the macro",
        "Xvco vctrl_a vctrl_b band_a0 band_a1 band_a2 band_a3 band_b0 band_b1 band_b2 band_b3",
        "+ vco_en a0 a1 a2 b0 b1 b2 vdd 0 vco",
        "Xout a0 b0 ref bypass vco_en clk_out div_tap vdd 0 outbuf",
        "Xdiv div_tap n0 n1 n2 n3 n4 div_rst divp divn div_clk vdd 0 divider",
        "",
        "* next stages: a detector flip-flop, the logic's clock pin, the clock load",
        *DIVIDER_LOADS,
        "Cclk clk_out 0 50f",
        "",
        "* strikes",
        *strike_lines(listed)])


def deck(corner, cells, lock, listed, stop, data, step, probes=()):
    """The whole deck: the circuit, its strikes and a transient to stop writing NAMES to data.

    Extra probes (node names) are written after NAMES.
    """
    late = [s for s in listed if not 0 < s.time < stop]
    if late:
        raise ValueError(f"strikes outside the run (0, {stop:.4g} s): {late[:3]}")
    return "\n".join([
        circuit(corner, cells, lock, listed),
        decks.SOLVER,
        ".options klu",
        f".tran 2p {stop:.6e} 0 {step:.3e}",
        ".control", "run",
        f"wrdata {data} " + " ".join(f"v({name})" for name in PROBES) + f" i({SENSE})"
        + "".join(f" v({name})" for name in probes),
        ".endc", ".end", ""])


def run(corner, cells, lock, listed, stop, folder, name, steps, probes=(), timeout=7200):
    """Run one deck; returns time and the waveforms of NAMES and the probes.

    "strike" is the summed strike current (A), positive for a falling strike.
    """
    spice.run_stepped(lambda step: deck(corner, cells, lock, listed, stop, f"{name}.txt", step, probes),
                      steps, folder, name, timeout=timeout)
    return spice.read_wrdata(folder / f"{name}.txt", NAMES + list(probes))


# Strike placement

def slots(count, instants, period, spacing):
    """Placement of `instants` strikes on each of `count` targets, packed `spacing` or a little more apart.

    Slot p strikes target p mod count at p * step periods, where step = (c + 1 / instants) / count
    with the least whole c that keeps step * period >= spacing. Each target's strikes then fall
    1 / instants of a period apart in phase. Returns (target, instant, position in periods) a slot.
    """
    if count < 1 or instants < 1:
        raise ValueError(f"{count} targets at {instants} instants place no strike")
    if not (period > 0 and spacing > 0):
        raise ValueError(f"period {period} and spacing {spacing} must be positive")
    whole = int(np.ceil(spacing / period * count - 1 / instants - 1e-9))
    step = (max(whole, 0) + 1 / instants) / count
    return [(p % count, p // count, p * step) for p in range(count * instants)]


def read_targets(path, count=None):
    """(node, polarity) of each line after the first, which names the list's generator.

    Later lines that start with '#' are comments.
    """
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].strip():
        raise ValueError(f"{path}: no first line naming the list's generator")
    targets = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2 or words[1] not in strikes.POLARITY.values():
            raise ValueError(f"{path}:{number}: not a node and its polarity: {line!r}")
        targets.append((words[0].lower(), words[1]))
    if len(set(targets)) != len(targets):
        raise ValueError(f"{path}: a node and polarity is listed twice")
    if count is not None and len(targets) != count:
        raise ValueError(f"{path}: {len(targets)} nodes, {count} expected")
    return targets


# Nodes of the flattened circuit

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def _element_nodes(words):
    """Nodes of one element line, or None for a line that is no element."""
    kind = words[0][0].lower()
    if kind in "mn":
        return words[1:5], None
    if kind in "rclvibdegfh":
        return words[1:3], None
    if kind == "x":
        plain = [w for w in words[1:] if "=" not in w]
        return plain[:-1], plain[-1].lower()
    return None, None


def _parse(text):
    """Subcircuits {name: (ports, elements)} and the top level's elements."""
    subckts, top, current = {}, [], None
    for line in _logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = [w.lower() for w in words[2:] if "=" not in w]
            current = (ports, [])
            subckts[words[1].lower()] = current
        elif head == ".ends":
            current = None
        elif head.startswith("."):
            continue
        else:
            nodes, child = _element_nodes(words)
            if nodes is not None:
                (current[1] if current else top).append(([n.lower() for n in nodes], child, head))
    return subckts, top


def circuit_nodes(text):
    """Every node of the flattened circuit, named as ngspice names it (xdiv.xf1.o2p)."""
    subckts, top = _parse(text)
    found = set()

    def walk(elements, prefix, mapping, depth):
        if depth > 20:
            raise ValueError("subcircuits nest more than 20 deep")
        for nodes, child, name in elements:
            full = [mapping.get(n, n if not prefix else f"{prefix}{n}") for n in nodes]
            found.update(full)
            if child is not None:
                if child not in subckts:
                    raise ValueError(f"{name} calls an undefined subcircuit {child}")
                ports, inner = subckts[child]
                if len(ports) != len(full):
                    raise ValueError(f"{name} gives {len(full)} nodes to {child} of {len(ports)} ports")
                walk(inner, f"{prefix}{name}.", dict(zip(ports, full)), depth + 1)

    walk(top, "", {"0": "0", "gnd": "0"}, 0)
    found.discard("0")
    return found


def check_nodes(text, listed):
    """Raise unless each strike names a node of the circuit."""
    known = circuit_nodes(text)
    missing = sorted({s.node.lower() for s in listed} - known)
    if missing:
        raise ValueError(f"strike nodes not in the circuit: {', '.join(missing[:5])}")


# Strikes found in the waveform

def strike_charges(t, current, listed, window):
    """Charge (C, fall positive) and its mean delay (s) over [time, time + window) of each strike."""
    t, i = measure._series(t, current, ("t", "current"))
    starts = np.array([s.time for s in listed])
    if np.any(starts + window > t[-1]) or np.any(starts < t[0]):
        raise ValueError("a strike window reaches outside the data")
    charges, delays = [], []
    for start in starts:
        inside = (t > start) & (t < start + window)
        tw = np.concatenate([[start], t[inside], [start + window]])
        iw = np.interp(tw, t, i)
        charge = np.sum(np.diff(tw) * (iw[1:] + iw[:-1]) / 2)
        moment = np.sum(np.diff(tw) * ((tw[1:] - start) * iw[1:] + (tw[:-1] - start) * iw[:-1]) / 2)
        charges.append(charge)
        delays.append(moment / charge if charge != 0 else np.inf)
    return np.array(charges), np.array(delays)


def check_strikes(t, current, listed, window, tolerance=0.05):
    """Raise unless each strike delivers its charge with its sign and on time, and nothing else flows.

    The double exponential's charge arrives on average tau_a + tau_b after its start.
    """
    if not listed:
        raise ValueError("no strike listed")
    starts = sorted(s.time for s in listed)
    if np.any(np.diff(starts) < window):
        raise ValueError(f"strikes closer than the {window:.3g} s judging window")
    charges, delays = strike_charges(t, current, listed, window)
    expected = np.array([strikes.CHARGE_C if s.polarity == "fall" else -strikes.CHARGE_C for s in listed])
    due = strikes.TAU_A_S + strikes.TAU_B_S
    wrong = [(s, q, d) for s, q, d, e in zip(listed, charges, delays, expected)
             if not (abs(q - e) <= tolerance * abs(e) and abs(d - due) <= tolerance * due)]
    if wrong:
        strike, q, d = wrong[0]
        raise ValueError(f"{len(wrong)} strikes not found as listed, first {strike}: "
                         f"{q * 1e15:.2f} fC, {d * 1e12:.0f} ps mean delay")
    total = measure.cycle_charge(t, current, np.array([t[0], t[-1]]))[0]
    if abs(total - expected.sum()) > tolerance * strikes.CHARGE_C:
        raise ValueError(f"{(total - expected.sum()) * 1e15:.2f} fC flow outside the listed strikes")
    return charges
