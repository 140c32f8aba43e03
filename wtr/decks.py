"""Deck pieces shared by the benches: drivers, control bits, the oscillator test."""

import re

from . import measure, spice

# Leaf cells (signoff's [library] cells) and the blocks above them, which the decks include
LEAVES = ["hinv", "hnand2", "hnor2", "hdff", "hdffdual", "pump", "filter", "bias", "preset", "vwin", "ringstage"]
PARENTS = ["refbuf", "pfd", "divider", "vco", "outbuf", "wettwinring"]

# Bench driver: a pad-like inverter pair, so every clock and enable has a real edge and impedance
DRIVER = """
.subckt benchdrv in out vdd vss
Nn1 mid in vss vss nmos_rvt nfin=2 l=21n
Np1 mid in vdd vdd pmos_rvt nfin=2 l=21n
Nn2 out mid vss vss nmos_rvt nfin=4 l=21n
Np2 out mid vdd vdd pmos_rvt nfin=4 l=21n
.ends benchdrv
"""

# Static control bits come through this source resistance
BIT_OHMS = 1000

# Solver settings of every transient with logic in it. With trap, or with gear above about 6 ps,
# ASAP7's split-output and mux logic collapses the time step ("Timestep too small"); gear at 4 ps
# agrees with trap at 2 ps within 0.3 % on frequency. The models add no gmin, so stack nodes that
# the logic leaves floating need rshunt for the operating point.
SOLVER = ".options method=gear abstol=1e-10 vntol=1e-5 rshunt=1e9"
MAX_STEPS = (4e-12, 2.5e-12, 1.5e-12)


def netlist(*parents):
    """Leaf cells as signoff gives them, then the named parents from spice/."""
    return spice.cells(LEAVES + list(parents))


def filter_values(netlist):
    """R1, C1, C2 defaults of the filter subcircuit, before spread."""
    line = re.search(r"(?im)^\.subckt\s+filter\b(.*)$", netlist)
    if not line:
        raise spice.SimulationError("the netlist has no filter subcircuit")
    values = dict(re.findall(r"(\w+)\s*=\s*(\S+)", line[1]))
    try:
        return [spice.number(values[key]) for key in ("r1", "c1", "c2")]
    except KeyError as missing:
        raise spice.SimulationError(f"the filter subcircuit has no default for {missing}") from None


def bits(prefix, code, width, node_prefix=None):
    """Static control bits of a code, each a 1 kOhm source resistance to a rail."""
    node_prefix = node_prefix or prefix
    lines = []
    for k in range(width):
        rail = "vdd_bench" if (code >> k) & 1 else "0"
        lines.append(f"R{prefix}{k} {node_prefix}{k} {rail} {BIT_OHMS}")
    return "\n".join(lines)


def pump_fixture(corner, code, drivers):
    """Bias and one pump at a code, out held by Vout; each switch gate from `drivers` hinv in parallel.

    The deck drives nodes up and dnb (UP active high, DN active low) and sets Vout and the analysis.
    """
    lines = [spice.header(corner), spice.cells(["hinv", "bias", "pump"]), "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}"]
    lines += [f"Vicp{k} icp{k} 0 {'{vdd}' if (code >> k) & 1 else 0}" for k in range(4)]
    lines.append("Xb en 0 0 0 0 0 0 0 0 pbias nbias pb2 nb2 vpre vhi vmid vlo vdd 0 bias")
    lines += [f"Xiu{k} up up up_bp upn vdd 0 hinv" for k in range(drivers)]
    lines += [f"Xid{k} dnb dnb dnp dn_n vdd 0 hinv" for k in range(drivers)]
    lines += ["Xp up_bp dn_n en icp0 icp1 icp2 icp3 pbias nbias out vdd 0 pump",
              "Vout out 0 0.35",
              "* looser absolute tolerances: the default ones stall the step at 0.8 vdd, code 15",
              ".options method=trap abstol=1e-10 vntol=1e-5 chgtol=1e-15"]
    return lines


def osc_deck(corner, band_a, band_b, va, vb, stop_ns, step, temp=None, data="osc.txt"):
    """vco and outbuf at fixed controls, clk_out into 50 fF; writes clk_out to a data file."""
    return "\n".join([
        "* oscillator at fixed controls",
        spice.header(corner, temp),
        netlist("vco", "outbuf"),
        DRIVER,
        "Vdd vdd 0 {vdd}",
        "Vdd_bench vdd_bench 0 {vdd}",
        f"Vca sa 0 {va}", "Rca sa vctrl_a 1k", "Cca vctrl_a 0 1p",
        f"Vcb sb 0 {vb}", "Rcb sb vctrl_b 1k", "Ccb vctrl_b 0 1p",
        bits("ba", band_a, 4, "band_a"), bits("bb", band_b, 4, "band_b"),
        "Ven en_src 0 pwl(0 0 100p 0 130p {vdd})",
        "Xen en_src en_mid vdd_bench 0 benchdrv",
        "Xen2 en_mid en vdd_bench 0 benchdrv",
        "Rref ref 0 1k", "Rbyp bypass 0 1k",
        "Xvco vctrl_a vctrl_b band_a0 band_a1 band_a2 band_a3 band_b0 band_b1 band_b2 band_b3",
        "+ en a0 a1 a2 b0 b1 b2 vdd 0 vco",
        "Xout a0 b0 ref bypass en clk_out div_tap vdd 0 outbuf",
        "Cload clk_out 0 50f",
        "Ctap div_tap 0 2f",
        SOLVER,
        f".tran {step:.3e} {stop_ns}n 0 {step:.3e}",
        ".control", "run", f"wrdata {data} v(clk_out)", ".endc", ".end", ""])


def osc_frequency(corner, folder, band_a, band_b, va, vb, temp=None, stop_ns=4.0, skip=5, steps=MAX_STEPS):
    """Frequency at clk_out (Hz), from the rising edges after a start-up of `skip` cycles."""
    for attempt in range(3):
        spice.run_stepped(lambda step: osc_deck(corner, band_a, band_b, va, vb, stop_ns, step, temp),
                          steps, folder, "osc")
        time, wave = spice.read_wrdata(folder / "osc.txt", ["clk_out"])
        edges = measure.crossings(time, wave["clk_out"], corner.vdd / 2, rising=True)
        if len(edges) >= skip + 4:
            return measure.frequency(edges, skip=skip)
        # a slow band: run long enough for the start-up and a few cycles more
        stop_ns *= 3
    raise spice.SimulationError(f"{folder}: {len(edges)} clk_out edges in {stop_ns / 3} ns")
