"""Known answers for comparator trip points, from ramps and from bisections."""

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
    wanted = {"ha": 5.2e-3, "hb": -3.3e-3, "la": -11.4e-3, "lb": 8.6e-3}
    offsets, unresolved = vwin.offsets_from_log(log_of(wanted))
    assert unresolved == 0
    for name, value in wanted.items():
        assert offsets[name] == pytest.approx(value, abs=0.5e-3)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("levels 0.455 0.245 0.35\n", ""),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("decision lb")),
    lambda text: text.replace("decision ha", "decision hx", 1)])
def test_a_garbled_log_fails(damage):
    text = log_of({"ha": 5.2e-3, "hb": -3.3e-3, "la": -11.4e-3, "lb": 8.6e-3})
    with pytest.raises(ValueError):
        vwin.offsets_from_log(damage(text))


def ports_log(rows, half=0.35):
    """A log whose port readings are the given (hi, lo, qha, qhb, qla, qlb) rows of 0 and 1."""
    lines = ["levels 0.455 0.245 0.35"]
    lines += ["ports " + " ".join(f"{2 * half * bit:g}" for bit in row) for row in rows]
    return "\n".join(lines) + "\n"


def test_port_logic_agrees_with_the_comparators():
    good = [(1, 0, 1, 0, 0, 0), (1, 0, 0, 1, 0, 0), (0, 1, 0, 0, 1, 0), (0, 0, 0, 0, 0, 0)]
    rows = (good * 6)[:vwin.DECISIONS * len(vwin.COMPARATORS)]
    assert vwin.port_errors(ports_log(rows)) == 0
    rows[3] = (1, 0, 0, 0, 0, 0)
    rows[7] = (0, 0, 0, 0, 0, 1)
    assert vwin.port_errors(ports_log(rows)) == 2


def test_missing_port_readings_fail():
    rows = [(0, 0, 0, 0, 0, 0)] * (vwin.DECISIONS * len(vwin.COMPARATORS) - 1)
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
    assert ".ic v(vhi)=0.47775 v(vlo)=0.25725" in text
    assert f"stop when time = {vwin.FIRST_EDGE_PS - 10}e-12" in text
    assert "v(vhi)[0]" not in text and "let vhi_level = v(vhi)[n]" in text
    assert ".options seed=3" in text
