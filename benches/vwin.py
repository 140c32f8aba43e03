"""Window comparator offsets over mismatch seeds, the controls 20 mV apart."""

import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from wtr import decks, mismatch, spice, trip  # noqa: E402

SEEDS = range(1, 11)
WORKERS = int(os.environ.get("WTR_WORKERS", "2"))
TWIN_MV = 20.0
# Five halvings of +-20 mV reach 18.75 mV and end on the 1.25 mV grid that six of +-40 mV gave.
SEARCH_MV = 20.0
DECISIONS = 5
POWER_RAMP_PS = 100
FIRST_EDGE_PS = 3300
PERIOD_PS = 600
HIGH_PS = 300
# Judge each decision and read hi and lo just before the next edge. The logic samples hi and lo on
# the reference edge after the one that raised vwin_clk, 4 ns later, and the SR latches hold them
# through the clock's low phase. At ss with doubled wire loads a decision within a millivolt of its
# trip was still passing through hi or lo 10 ps before the clock fell.
PORTS_PS = PERIOD_PS - 20
MAX_STEPS = (20e-12, 10e-12, 5e-12)

# comparator: (reference, control under test, sign of the twin's distance, decision 1 above the trip)
# The twin sits 20 mV inside the window, where a band step lands next to a control at the edge.
COMPARATORS = {
    "ha": ("vhi", "a", -1, True),
    "hb": ("vhi", "b", -1, True),
    "la": ("vlo", "a", +1, False),
    "lb": ("vlo", "b", +1, False),
    "ma": ("vmid", "a", -1, True),
}
NODES = {"vhi": "vhi", "vlo": "vlo", "vmid": "vmid"}
STEER = re.compile(r"(?m)^steer (\w+) (\S+)\s*$")
DECISION = re.compile(r"(?m)^decision (\w+) (\S+) (\S+)\s*$")
PORTS = re.compile(r"(?m)^ports" + r" (\S+)" * 8 + r"\s*$")
LEVELS = re.compile(r"(?m)^levels (\S+) (\S+) (\S+)\s*$")


def decision_cycles():
    """The clock cycles of each comparator's decisions, counted from the first edge.

    A cycle goes unjudged before the first bisection and before each change of reference, because
    the controls then jump by up to 0.3 vdd and settle through 50 Ohm and 1 pF for ten time
    constants. Within one reference a decision follows the last.
    """
    cycles, cycle, reference = {}, 0, None
    for name, (level, *_rest) in COMPARATORS.items():
        if level != reference:
            cycle += 1
            reference = level
        cycles[name] = list(range(cycle, cycle + DECISIONS))
        cycle += DECISIONS
    return cycles


def set_controls(name):
    """Control lines that set both controls for a comparator's next decision, midway between its bounds."""
    reference, control, twin_sign, _rising = COMPARATORS[name]
    twin = "b" if control == "a" else "a"
    return [
        "let x = ($low + $high) / 2", "set x = $&x",
        f"let v{control} = ${reference}_level + $x",
        f"let v{twin} = v{control} + {twin_sign * TWIN_MV / 1e3}",
        "alter @vsa[dc] = va", "alter @vsb[dc] = vb"]


def begin_search(name):
    return [f"* bisect {name}", f"set low = {-SEARCH_MV / 1e3}", f"set high = {SEARCH_MV / 1e3}"] + \
        set_controls(name)


def pause_at(ps):
    """Control lines that run on to ps and stop there.

    A stop set during the run puts a breakpoint at its time, but the equality test then missed
    one in a run of seed 8 at ss, which ran on to its end. A stop on time at or past the breakpoint
    fires on every later point until it is deleted.
    """
    return [f"stop when time ge {ps}e-12", "resume", "delete all"]


def decide(name, cycle):
    """Control lines that steer the bisection by the comparator's state before the clock falls.

    The input is the control less the reference 10 ps before the clock edge, since the precharge of
    the cycle before leaves the references about 1 mV above the levels read before the first edge.
    """
    reference, control, _twin_sign, rising = COMPARATORS[name]
    edge = FIRST_EDGE_PS + cycle * PERIOD_PS
    lines = [
        *pause_at(edge - 10),
        f"let input = v(vctrl_{control})[length(time) - 1] - v({NODES[reference]})[length(time) - 1]",
        *pause_at(edge + HIGH_PS - 10),
        f"let early = v(xw.q{name})[length(time) - 1]",
        f"echo steer {name} $&early",
        "if early > $vdd_half"]

    # move the bound on the side the decision excludes
    lines += ["set high = $x", "else", "set low = $x", "end"] if rising else \
             ["set low = $x", "else", "set high = $x", "end"]
    return lines


def read_outputs(name, cycle):
    """Control lines that echo the decision as held at the end of its cycle, with hi, lo and every comparator."""
    edge = FIRST_EDGE_PS + cycle * PERIOD_PS
    return [
        *pause_at(edge + PORTS_PS),
        "let n = length(time) - 1",
        f"let q = v(xw.q{name})[n]",
        f"echo decision {name} $&input $&q",
        "let ports = vector(8)",
        "let ports[0] = v(hi)[n]", "let ports[1] = v(lo)[n]",
        "let ports[2] = v(xw.qha)[n]", "let ports[3] = v(xw.qhb)[n]",
        "let ports[4] = v(xw.qla)[n]", "let ports[5] = v(xw.qlb)[n]",
        "let ports[6] = v(mid)[n]", "let ports[7] = v(xw.qma)[n]",
        "echo ports $&ports"]


def searches():
    """Control lines of every bisection, a decision in each scheduled clock cycle.

    The controls for the next decision are set as the clock falls, from the state read then, so
    that they settle through the bench's 50 Ohm and 1 pF for the whole low phase. Each decision is
    judged later, on the state held just before the next edge: one within tens of microvolts of its
    trip resolves after the clock falls at ss, and the trip stays bracketed by the held states even
    where such a decision steered the bisection the other way.
    """
    schedule = [(name, cycle) for name, cycles in decision_cycles().items() for cycle in cycles]
    lines = begin_search(schedule[0][0])
    for k, (name, cycle) in enumerate(schedule):
        lines += decide(name, cycle)
        if k + 1 < len(schedule):
            following = schedule[k + 1][0]
            lines += set_controls(following) if following == name else begin_search(following)
        lines += read_outputs(name, cycle)
    return lines


def deck(corner, header, cells, seed, step=MAX_STEPS[0]):
    """bias ladder and vwin with one seed's draw; every comparator bisected in turn."""
    schedule = decision_cycles()
    last = max(cycle for cycles in schedule.values() for cycle in cycles)
    levels_read = FIRST_EDGE_PS - 10
    vdd = corner.vdd
    lines = [
        "* vwin: comparator trip points", mismatch.unseeded(header), mismatch.apply(cells), decks.DRIVER,
        mismatch.seed_option(seed), "",
        "* supplies and the bias ladder",
        f"Vdd vdd 0 pwl(0 0 {POWER_RAMP_PS}p {{vdd}})", f"Vdd_bench vdd_bench 0 pwl(0 0 {POWER_RAMP_PS}p {{vdd}})",
        f"Ven en 0 pwl(0 0 {POWER_RAMP_PS}p {{vdd}})",
        "Xb en 0 0 0 0 0 0 0 0 pa na pb nb vpre vhi vmid vlo vdd 0 bias", "",
        "* controls: each a filter's C2 node",
        "Vsa sa 0 {0.5*vdd}", "Rsa sa vctrl_a 50", "Cca vctrl_a 0 {1p*cspread}",
        "Vsb sb 0 {0.5*vdd}", "Rsb sb vctrl_b 50", "Ccb vctrl_b 0 {1p*cspread}", "",
        "* clock from logic",
        f"Vck ck0 0 pulse(0 {{vdd}} {FIRST_EDGE_PS}p 30p 30p {HIGH_PS - 30}p {PERIOD_PS}p)",
        "Xck0 ck0 ck1 vdd_bench 0 benchdrv", "Xck1 ck1 clk vdd_bench 0 benchdrv", "",
        "* device under test and a logic input on each output",
        "Xw vctrl_a vctrl_b clk vhi vmid vlo hi lo mid vdd 0 vwin",
        "Nlhp hil hi vdd vdd pmos_lvt nfin=1 l=21n", "Nlhn hil hi 0 0 nmos_lvt nfin=1 l=21n",
        "Nllp lol lo vdd vdd pmos_lvt nfin=1 l=21n", "Nlln lol lo 0 0 nmos_lvt nfin=1 l=21n",
        "Nlmp midl mid vdd vdd pmos_lvt nfin=1 l=21n", "Nlmn midl mid 0 0 nmos_lvt nfin=1 l=21n", "",
        "* wire load",
        "Cw_ck1 ck1 0 {cwire}", "Cw_clk clk 0 {cwire}", "Cw_hil hil 0 {cwire}", "Cw_lol lol 0 {cwire}", "Cw_midl midl 0 {cwire}", "",
        "* Start from zero and power up, because at ff -40 C no operating point is found with the",
        "* SR latches bistable. The references start at the ladder's ratios, since the 1 pF on each",
        "* settles with a 700 ps common mode.",
        f".ic v(vhi)={0.65 * vdd:.6g} v(vmid)={0.545 * vdd:.6g} v(vlo)={0.35 * vdd:.6g}",
        "* Hold chgtol far below the 20 to 50 aC of a small FinFET node, so that the truncation check",
        "* sees it. At 1 fC the check passed 1 ps trap steps that threw an unloaded inverter output to",
        "* 11 V at ff -40 C, and no step converged from there.",
        ".options method=trap abstol=1e-10 vntol=1e-5 chgtol=1e-18 gmin=1e-15 rshunt=1e9",
        ".control",
        "* the settled levels before the first edge; the run ends at the edge after the last reading",
        f"stop when time ge {levels_read}e-12",
        f"tran {step:.3e} {FIRST_EDGE_PS + (last + 1) * PERIOD_PS}p 0 {step:.3e} uic",
        "delete all",
        "let n = length(time) - 1",
        "let vhi_level = v(vhi)[n]", "let vlo_level = v(vlo)[n]", "let vdd_half = v(vdd)[n] / 2",
        "let vmid_level = v(vmid)[n]", "set vmid_level = $&vmid_level",
        "set vhi_level = $&vhi_level", "set vlo_level = $&vlo_level", "set vdd_half = $&vdd_half",
        "echo levels $vhi_level $vlo_level $vdd_half"]
    lines += searches()
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def offsets_from_log(log):
    """Trip offsets in volts of each comparator, from the decisions a run echoed."""
    levels = LEVELS.search(log)
    if not levels:
        raise ValueError("the log has no reference levels")
    half = float(levels[3])
    samples = {name: ([], []) for name in COMPARATORS}
    for name, level, q in DECISION.findall(log):
        if name not in samples:
            raise ValueError(f"decision of an unknown comparator {name}")
        samples[name][0].append(float(level))
        samples[name][1].append(float(q))
    offsets, unresolved = {}, 0
    for name, (xs, qs) in samples.items():
        if len(xs) != DECISIONS:
            raise ValueError(f"{name}: {len(xs)} decisions, {DECISIONS} expected")
        unresolved += sum(abs(q - half) < half / 2 for q in qs)
        try:
            offsets[name] = trip.trip_level(xs, [int(q > half) for q in qs], COMPARATORS[name][3])
        except ValueError as error:
            raise ValueError(f"{name}: {error} (search +-{SEARCH_MV:g} mV)") from None
    return offsets, unresolved


def port_errors(log):
    """Decisions where hi is not qha or qhb, lo is not qla or qlb, or mid is not qma."""
    levels = LEVELS.search(log)
    ports = PORTS.findall(log)
    if not levels or len(ports) != DECISIONS * len(COMPARATORS):
        raise ValueError(f"{len(ports)} port readings, {DECISIONS * len(COMPARATORS)} expected")
    half = float(levels[3])
    errors = 0
    for values in ports:
        hi, lo, qha, qhb, qla, qlb, mid, qma = (float(value) > half for value in values)
        errors += (hi != (qha or qhb)) + (lo != (qla or qlb)) + (mid != qma)
    return errors


def late_decisions(log):
    """Decisions held on the other side from the state that steered the bisection."""
    steers = STEER.findall(log)
    decisions = DECISION.findall(log)
    levels = LEVELS.search(log)
    expected = DECISIONS * len(COMPARATORS)
    if not levels or len(steers) != expected or len(decisions) != expected:
        raise ValueError(f"{len(steers)} steering reads and {len(decisions)} decisions, {expected} of each expected")
    half = float(levels[3])
    late = 0
    for (steered, early), (name, _input, q) in zip(steers, decisions):
        if steered != name:
            raise ValueError(f"steering read of {steered} against a decision of {name}")
        late += (float(early) > half) != (float(q) > half)
    return late


def run_seed(corner, header, cells, seed, steps=MAX_STEPS):
    folder = spice.workdir(f"vwin/seed{seed:02d}")
    started = time.monotonic()
    log = spice.run_stepped(lambda step: deck(corner, header, cells, seed, step), steps, folder, "vwin")
    return seed, log, time.monotonic() - started


def main():
    spice.give_way()  # the loop bench's runs first
    corner = spice.Corner.from_environment()
    header = spice.header(corner)
    cells = spice.cells(["bias", "vwin"])
    print(f"vwin: {corner.name}, seeds {SEEDS.start}..{SEEDS.stop - 1}, {WORKERS} at a time", flush=True)

    # simulate the seeds
    # A step that collapses one seed is dropped for the seeds after it, since each attempt costs minutes.
    steps = spice.Steps(MAX_STEPS)
    started, cpu = time.monotonic(), spice.simulator_cpu()
    worst = {}
    failed = False
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(run_seed, corner, header, cells, seed, steps) for seed in SEEDS]
        for seed, job in zip(SEEDS, jobs):
            try:
                _seed, log, seconds = job.result()
                offsets, unresolved = offsets_from_log(log)
                wrong = port_errors(log)
                late = late_decisions(log)
            except (spice.SimulationError, ValueError) as error:
                print(f"vwin: seed {seed}: {error}", file=sys.stderr, flush=True)
                failed = True
                continue
            row = " ".join(f"{name} {1e3 * value:+.1f}" for name, value in offsets.items())
            print(f"vwin: seed {seed}: {row} mV ({seconds:.0f} s)", flush=True)
            if wrong:
                print(f"vwin: seed {seed}: hi or lo disagrees with its comparators {wrong} times",
                      file=sys.stderr, flush=True)
                failed = True
            if late:
                print(f"vwin: seed {seed}: {late} decisions resolved after the steering read, "
                      "judged as held", flush=True)
            if unresolved:
                print(f"vwin: seed {seed}: {unresolved} decisions still resolving when read", flush=True)
            for name, value in offsets.items():
                worst[(seed, name)] = value
    print(f"vwin: {len(SEEDS)} seeds in {time.monotonic() - started:.0f} s, "
          f"{spice.simulator_cpu() - cpu:.0f} s of CPU",
          flush=True)
    if failed:
        return 1

    # report
    (seed, name), value = trip.worst_offset(worst)
    print(f"vwin: worst is comparator {name} of seed {seed}", flush=True)
    print(f"offset_max_mv = {abs(value) * 1e3:.2f}")
    spice.print_cpu(cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
