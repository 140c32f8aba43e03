"""Known answers for comparator trip points, from ramps and from bisections."""

import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from benches import vwin
from wtr import spice, trip


def comparator(offset, rising=True):
    """An ideal clocked comparator whose trip sits at `offset`."""
    return lambda level: int(level > offset) if rising else int(level < offset)


@pytest.mark.parametrize("offset", [7.3e-3, -12.6e-3])
@pytest.mark.parametrize("rising", [True, False])
def test_trip_from_a_slow_ramp(offset, rising):
    levels = np.arange(-30e-3, 30e-3, 0.5e-3)
    decide = comparator(offset, rising)
    found = trip.trip_level(levels, [decide(x) for x in levels], rising)
    assert found == pytest.approx(offset, abs=0.25e-3 + 1e-12)


@pytest.mark.parametrize("offset", [4.2e-3, -21.7e-3])
def test_trip_from_a_ramp_in_reverse_order(offset):
    levels = np.arange(30e-3, -30e-3, -0.5e-3)
    decide = comparator(offset)
    assert trip.trip_level(levels, [decide(x) for x in levels]) == pytest.approx(offset, abs=0.25e-3)


@pytest.mark.parametrize("offset", [2.4e-3, -17.9e-3])
@pytest.mark.parametrize("rising", [True, False])
def test_trip_from_a_bisection(offset, rising):
    decide = comparator(offset, rising)
    low, high, levels, decisions = -32e-3, 32e-3, [], []
    for _ in range(6):
        x = (low + high) / 2
        levels.append(x)
        decisions.append(decide(x))
        if decisions[-1] == int(rising):
            high = x
        else:
            low = x
    assert trip.trip_level(levels, decisions, rising) == pytest.approx(offset, abs=0.5e-3)


def bisect(decide, search, decisions, rising=True):
    """The levels and decisions of a bisection over +-search."""
    low, high, levels, decisions_made = -search, search, [], []
    for _ in range(decisions):
        x = (low + high) / 2
        levels.append(x)
        decisions_made.append(decide(x))
        if decisions_made[-1] == int(rising):
            high = x
        else:
            low = x
    return levels, decisions_made


@pytest.mark.parametrize("offset", [-18.3e-3, -11.4e-3, -0.2e-3, 0.3e-3, 6.9e-3, 14.6e-3])
@pytest.mark.parametrize("rising", [True, False])
def test_the_bench_search_ends_where_six_halvings_of_40_mV_did(offset, rising):
    decide = comparator(offset, rising)
    wide = trip.trip_level(*bisect(decide, 40e-3, 6, rising), rising)
    found = trip.trip_level(*bisect(decide, vwin.SEARCH_MV / 1e3, vwin.DECISIONS, rising), rising)
    assert found == pytest.approx(wide, abs=1e-12)
    assert found == pytest.approx(offset, abs=0.625e-3 + 1e-12)


def test_the_bench_search_spans_the_row_limit():
    config = tomllib.loads((Path(__file__).resolve().parent.parent / "signoff" / "wettwinring.toml").read_text())
    row = next(spec for spec in config["spec"] if spec["name"] == "vwin_offset")
    # leave out the outermost cell, which no bisection brackets
    cell = 2 * vwin.SEARCH_MV / 2 ** vwin.DECISIONS
    assert cell <= 1.25
    assert vwin.SEARCH_MV - cell > row["max"]


def test_the_wrong_direction_is_caught():
    levels = np.arange(-30e-3, 30e-3, 1e-3)
    decide = comparator(5e-3, rising=True)
    with pytest.raises(ValueError):
        trip.trip_level(levels, [decide(x) for x in levels], rising=False)


@pytest.mark.parametrize("levels, decisions", [
    (None, [0, 1]),
    ([0.0, 1e-3], None),
    ([0.0, 1e-3, 2e-3], [0, 1]),
    ([0.0], [1]),
    ([0.0, 1e-3, 2e-3], [1, 1, 1]),
    ([0.0, 1e-3, 2e-3], [0, 0, 0]),
    ([0.0, 1e-3, np.nan], [0, 1, 1]),
    ([0.0, 1e-3, 2e-3], [0, 0.5, 1]),
    (["a", "b"], [0, 1])])
def test_garbled_or_one_sided_samples_fail(levels, decisions):
    with pytest.raises(ValueError):
        trip.trip_level(levels, decisions)


def test_worst_offset_keeps_its_sign_in_either_order():
    assert trip.worst_offset({"ha": 3e-3, "lb": -9e-3}) == ("lb", -9e-3)
    assert trip.worst_offset({"lb": -9e-3, "ha": 3e-3}) == ("lb", -9e-3)
    assert trip.worst_offset({"hb": 9e-3, "la": -3e-3}) == ("hb", 9e-3)
    with pytest.raises(ValueError):
        trip.worst_offset({})


# the bench's reading of an ngspice log

def log_of(offsets, half=0.35):
    lines = ["levels 0.455 0.245 0.35"]
    for name, (_reference, _control, _twin, rising) in vwin.COMPARATORS.items():
        decide = comparator(offsets[name], rising)
        low, high = -vwin.SEARCH_MV / 1e3, vwin.SEARCH_MV / 1e3
        for _ in range(vwin.DECISIONS):
            x = (low + high) / 2
            q = 2 * half * decide(x)
            lines.append(f"decision {name} {x:g} {q:g}")
            if decide(x) == int(rising):
                high = x
            else:
                low = x
    return "\n".join(lines) + "\n"


def test_offsets_read_from_a_log():
    wanted = {"ha": 5.2e-3, "hb": -3.3e-3, "la": -11.4e-3, "lb": 8.6e-3, "ma": -6.1e-3}
    offsets, unresolved = vwin.offsets_from_log(log_of(wanted))
    assert unresolved == 0
    for name, value in wanted.items():
        assert offsets[name] == pytest.approx(value, abs=0.5e-3)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("levels 0.455 0.245 0.35\n", ""),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("decision lb")),
    lambda text: text.replace("decision ha", "decision hx", 1)])
def test_a_garbled_log_fails(damage):
    text = log_of({"ha": 5.2e-3, "hb": -3.3e-3, "la": -11.4e-3, "lb": 8.6e-3, "ma": -6.1e-3})
    with pytest.raises(ValueError):
        vwin.offsets_from_log(damage(text))


def test_a_trip_beyond_the_search_fails_and_names_its_comparator():
    text = log_of({"ha": 5.2e-3, "hb": -3.3e-3, "la": -11.4e-3, "lb": 1.5 * vwin.SEARCH_MV / 1e3, "ma": 2e-3})
    with pytest.raises(ValueError, match="lb"):
        vwin.offsets_from_log(text)


def ports_log(rows, half=0.35):
    """A log whose port readings are the given (hi, lo, qha, qhb, qla, qlb, mid, qma) rows of 0 and 1."""
    lines = ["levels 0.455 0.245 0.35"]
    lines += ["ports " + " ".join(f"{2 * half * bit:g}" for bit in row) for row in rows]
    return "\n".join(lines) + "\n"


def test_port_logic_agrees_with_the_comparators():
    good = [(1, 0, 1, 0, 0, 0, 1, 1), (1, 0, 0, 1, 0, 0, 0, 0), (0, 1, 0, 0, 1, 0, 0, 0), (0, 0, 0, 0, 0, 0, 1, 1)]
    rows = (good * 7)[:vwin.DECISIONS * len(vwin.COMPARATORS)]
    assert vwin.port_errors(ports_log(rows)) == 0
    rows[3] = (1, 0, 0, 0, 0, 0, 1, 1)
    rows[7] = (0, 0, 0, 0, 0, 1, 0, 0)
    rows[9] = (0, 0, 0, 0, 0, 0, 1, 0)
    rows[10] = (0, 0, 0, 0, 0, 0, 0, 1)
    assert vwin.port_errors(ports_log(rows)) == 4


def test_missing_port_readings_fail():
    rows = [(0, 0, 0, 0, 0, 0, 0, 0)] * (vwin.DECISIONS * len(vwin.COMPARATORS) - 1)
    with pytest.raises(ValueError):
        vwin.port_errors(ports_log(rows))


def test_the_deck_powers_up_before_the_first_edge():
    cells = "Nn1 d g 0 0 nmos_lvt nfin=1 l=21n\n"
    corner = spice.Corner("ff_0v735_m40C", "ff", 0.735, -40, 1, 1)
    text = vwin.deck(corner, ".temp -40\n", cells, 3, 1e-12)
    tran = next(line for line in text.splitlines() if line.startswith("tran "))
    assert tran.split()[-1] == "uic"
    assert ".nodeset" not in text
    assert "Vdd vdd 0 pwl(0 0 " in text and "Ven en 0 pwl(0 0 " in text

    # settle the 1 pF references through about 455 Ohm for seven time constants
    assert vwin.FIRST_EDGE_PS >= 7 * 455 * 1e-12 * 1e12

    # start the references at the ladder's ratios and read them before the first edge
    assert ".ic v(vhi)=0.47775 v(vmid)=0.400575 v(vlo)=0.25725" in text
    assert f"stop when time ge {vwin.FIRST_EDGE_PS - 10}e-12" in text
    assert "v(vhi)[0]" not in text and "let vhi_level = v(vhi)[n]" in text
    assert ".options seed=3" in text


def top_level(text):
    """Element lines of a deck outside its subcircuits and control block."""
    lines, inside = [], False
    for line in text.split(".control")[0].splitlines():
        if re.match(r"(?i)^\.subckt\b", line):
            inside = True
        elif re.match(r"(?i)^\.ends\b", line):
            inside = False
        elif not inside and line[:1].isalpha():
            lines.append(line.split())
    return lines


def test_every_bench_net_carries_wire_load_and_a_tight_charge_tolerance():
    corner = spice.Corner("ff_0v735_m40C", "ff", 0.735, -40, 1, 1)
    text = vwin.deck(corner, ".temp -40\n", spice.cells(["bias", "vwin"]), 8)
    elements = top_level(text)
    loaded = {node for fields in elements if fields[0][0] == "C" for node in fields[1:3]}
    ports = {node for fields in elements if fields[0][0] == "X" and fields[-1] == "vwin" for node in fields[1:-1]}
    nets = {node for fields in elements if fields[0][0] == "N" for node in fields[1:4]}
    nets -= ports | {"0", "vdd", "vdd_bench"}
    nets |= {fields[2] for fields in elements if fields[0][0] == "X" and fields[-1] == "benchdrv"}
    assert {"hil", "lol", "clk", "ck1"} <= nets
    assert nets <= loaded

    # the truncation check must see a node of a few tens of aC
    chgtol = re.search(r"(?m)^\.options\b.*\bchgtol=(\S+)", text)
    assert chgtol and float(chgtol[1]) <= 1e-17


def test_a_cycle_goes_unjudged_before_each_reference():
    assert vwin.decision_cycles() == {
        "ha": [1, 2, 3, 4, 5], "hb": [6, 7, 8, 9, 10], "la": [12, 13, 14, 15, 16], "lb": [17, 18, 19, 20, 21],
        "ma": [23, 24, 25, 26, 27]}


def test_each_input_is_read_just_before_its_clock_edge():
    corner = spice.Corner("tt_0v70_25C", "tt", 0.7, 25, 1, 1)
    text = vwin.deck(corner, ".temp 25\n", spice.cells(["bias", "vwin"]), 3)
    pulse = re.search(r"(?m)^Vck ck0 0 pulse\(0 \S+ (\d+)p (\d+)p (\d+)p (\d+)p (\d+)p\)", text)
    delay, rise, _fall, width, period = (float(value) for value in pulse.groups())
    stops = [float(value) for value in re.findall(r"(?m)^stop when time ge (\S+)e-12$", text)]
    assert stops[0] == delay - 10

    # every decision: input 10 ps before the rise, decision 10 ps before the fall, outputs before the next rise
    cycles = [cycle for name in vwin.COMPARATORS for cycle in vwin.decision_cycles()[name]]
    assert len(stops) == 1 + 3 * len(cycles)
    for cycle, edge, read, ports in zip(cycles, stops[1::3], stops[2::3], stops[3::3]):
        start = delay + cycle * period
        assert edge == pytest.approx(start - 10)
        assert read == pytest.approx(start + rise + width - 10)
        assert start + rise + width < ports < start + period
    assert stops == sorted(stops)
    assert "v(vctrl_a)[length(time) - 1] - v(vhi)[length(time) - 1]" in text
    assert "v(vctrl_b)[length(time) - 1] - v(vlo)[length(time) - 1]" in text
    assert "v(vctrl_a)[length(time) - 1] - v(vmid)[length(time) - 1]" in text


def test_the_controls_move_before_the_decision_is_judged():
    corner = spice.Corner("tt_0v70_25C", "tt", 0.7, 25, 1, 1)
    text = vwin.deck(corner, ".temp 25\n", spice.cells(["bias", "vwin"]), 3)
    control = text.split(".control")[1].splitlines()

    # each steering read is followed by the next alter, then the held decision and the outputs
    steers = [k for k, line in enumerate(control) if line.startswith("echo steer")]
    decisions = [k for k, line in enumerate(control) if line.startswith("echo decision")]
    ports = [k for k, line in enumerate(control) if line.startswith("echo ports")]
    alters = [k for k, line in enumerate(control) if line.startswith("alter @vsa")]
    count = vwin.DECISIONS * len(vwin.COMPARATORS)
    assert len(steers) == len(decisions) == len(ports) == len(alters) == count
    for steer, alter, decision, port in zip(steers[:-1], alters[1:], decisions[:-1], ports[:-1]):
        assert steer < alter < decision < port


def steered_log(flips=()):
    """A log of every decision steered and held alike, except the (name, index) pairs given."""
    lines = ["levels 0.455 0.245 0.35"]
    for name in vwin.COMPARATORS:
        for k in range(vwin.DECISIONS):
            held = 0.7 * (k % 2)
            early = 0.7 - held if (name, k) in flips else held
            lines += [f"steer {name} {early:g}", f"decision {name} 0.001 {held:g}"]
    return "\n".join(lines) + "\n"


def test_a_decision_held_the_other_way_is_counted():
    assert vwin.late_decisions(steered_log()) == 0

    # a late rise and a late fall
    assert vwin.late_decisions(steered_log({("ha", 0), ("lb", 3)})) == 2
    assert vwin.late_decisions(steered_log({("la", 4)})) == 1

    # a reading still moving is judged by its side of half the supply
    text = steered_log().replace("steer ha 0\n", "steer ha 0.3\n", 1).replace("steer hb 0.7\n", "steer hb 0.4\n", 1)
    assert vwin.late_decisions(text) == 0


def test_a_missing_or_unpaired_steering_read_fails():
    text = steered_log()
    with pytest.raises(ValueError):
        vwin.late_decisions(text.replace("steer lb 0.7\n", "", 1))
    with pytest.raises(ValueError):
        vwin.late_decisions(text.replace("steer hb", "steer ha", 1))
    with pytest.raises(ValueError):
        vwin.late_decisions(text.replace("levels 0.455 0.245 0.35\n", ""))
