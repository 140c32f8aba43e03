"""Divider counts and path arrivals from synthetic edges, and the bench's reading of its data."""

import sys
from pathlib import Path

import numpy as np
import pytest

from wtr import divider, spice

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import divider as bench  # noqa: E402

PERIOD = 250e-12
LATENCY = 120e-12


def taps(cycles=60, start=1e-9):
    return start + PERIOD * np.arange(cycles)


def outputs(tap_edges, indices):
    return tap_edges[np.array(indices, dtype=int)] + LATENCY


def segment(n, indices, cycles=60):
    edges = taps(cycles)
    release = edges[0] - PERIOD / 2
    return divider.Segment(n, release, edges[-1] + PERIOD / 2, edges, outputs(edges, indices))


# counts and first periods

def test_right_count():
    s = segment(13, [0, 13, 26])
    assert s.periods == [13, 13]
    assert s.first == 13 and not s.first_error
    assert s.miscounts == 0
    assert s.lead == 1


def test_one_extra_edge():
    s = segment(13, [0, 13, 20, 26])
    assert s.periods == [13, 7, 6]
    assert s.miscounts == 2
    assert not s.first_error


def test_one_missing_edge():
    s = segment(13, [0, 26])
    assert s.periods == [26]
    assert s.miscounts == 2
    assert s.first_error


def test_first_period_of_15_at_13():
    s = segment(13, [0, 15, 28])
    assert s.periods == [15, 13]
    assert s.first == 15 and s.first_error
    assert s.miscounts == 1


def test_no_output_at_all():
    s = segment(12, [])
    assert s.periods == [] and s.lead is None
    assert s.first_error
    assert s.miscounts == 2


def test_edges_outside_the_segment_are_not_counted():
    edges = taps()
    outs = outputs(edges, [0, 10, 20, 30, 40])
    s = divider.Segment(10, edges[8], edges[31], edges, outs)
    assert s.periods == [10, 10]
    assert s.lead == 2


@pytest.mark.parametrize("args", [
    (0, 0.0, 1e-9), (10.0, 0.0, 1e-9), (10, 1e-9, 1e-9)])
def test_segment_rejects_bad_arguments(args):
    n, release, end = args
    with pytest.raises(ValueError):
        divider.Segment(n, release, end, taps(), outputs(taps(), [0, 10]))


def test_segment_rejects_unsorted_or_missing_input():
    edges = taps()
    with pytest.raises(ValueError):
        divider.Segment(10, 0.0, 1e-6, edges[::-1], outputs(edges, [0, 10]))
    with pytest.raises(ValueError):
        divider.Segment(10, 0.0, 1e-6, [np.nan, 1e-9], outputs(edges, [0, 10]))
    with pytest.raises(ValueError):
        divider.Segment(10, 1e-6, 2e-6, edges, outputs(edges, [0, 10]))


# arrivals and latency

def test_arrivals_take_the_latest_edge_of_each_full_cycle():
    clock = np.array([0.0, 250.0, 500.0, 680.0, 930.0]) * 1e-12
    data = np.array([30.0, 140.0, 300.0, 410.0, 600.0, 700.0, 850.0]) * 1e-12
    found = divider.arrivals(clock, data, 225e-12)
    np.testing.assert_allclose(found, np.array([140.0, 160.0, 170.0]) * 1e-12)
    assert divider.arrivals(clock, data[::-1], 225e-12).max() == pytest.approx(170e-12)


def test_arrivals_with_no_data_in_a_full_cycle_fail():
    with pytest.raises(ValueError):
        divider.arrivals([0.0, 250e-12, 430e-12], [300e-12], 225e-12)
    with pytest.raises(ValueError):
        divider.arrivals([0.0], [100e-12], 225e-12)
    with pytest.raises(ValueError):
        divider.arrivals([0.0, 250e-12], [np.nan], 225e-12)


def test_separate_keeps_the_first_edge_of_each_cluster():
    edges = np.array([0.0, 3.0, 250.0, 500.0, 504.0, 506.0, 750.0]) * 1e-12
    np.testing.assert_allclose(divider.separate(edges, 62.5e-12), np.array([0.0, 250.0, 500.0, 750.0]) * 1e-12)
    np.testing.assert_allclose(divider.separate(edges[:1], 62.5e-12), [0.0])
    with pytest.raises(ValueError):
        divider.separate(edges[::-1], 62.5e-12)


def test_latency_from_the_launching_edge():
    edges = taps()
    lag = divider.latency(edges, outputs(edges, [0, 13, 26]))
    np.testing.assert_allclose(lag, LATENCY)
    with pytest.raises(ValueError):
        divider.latency(edges, [])


# the bench's plan and data

@pytest.mark.parametrize("n", range(10, 17))
def test_short_cycle_starts_from_the_chosen_state(n):
    cycles, segments = bench.plan((n,))
    (m, release, short, end), = segments
    assert m == n
    assert cycles[short] == bench.SHORT
    assert sum(1 for c in cycles if c != bench.PERIOD) == 1

    # the state after load edge k is N - k (mod 16), counted down from the first load
    load = release + 1
    assert 0 <= short - load < n
    assert (n - (short - load)) % 16 == bench.SHORT_STATE[n]
    assert end - release == n + 3


def test_garbled_data_file_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("1e-12 0.1 1e-12 0.2\n2e-12 0.1 oops 0.3\n")
    with pytest.raises((spice.SimulationError, ValueError)):
        spice.read_wrdata(path, ["a", "b"])
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "missing.txt", ["a", "b"])
    path.write_text("1e-12 0.1 1e-12 0.2\n2e-12 0.1 2e-12 0.3\n")
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(path, ["a", "b", "c"])


def test_power_up_crossings_are_dropped():
    edges = np.array([1e-12, 3e-12, 0.725e-9, 5.1e-9])
    assert list(bench.driven(edges)) == [0.725e-9, 5.1e-9]
    assert bench.driven(np.array([])).size == 0
    assert list(bench.driven(edges[::-1])) == [5.1e-9, 0.725e-9]


# Static decodes of N as split pairs

DECODES = ["n0b", "n1b", "n1", "n2b", "n2", "n3b", "n3", "s2", "s3"]
# decodes with a second n copy for a twin NMOS
SECOND_COPIES = ["n0b", "n1", "n2", "n3", "s2", "s3"]


def gate_kinds(text, top="divider", path="xdiv"):
    """{net: set of 'pmos' and 'nmos'} of the gates on each net inside `top`, flattened.

    The follower inside a split pair, whose gate is one copy and whose drain is the other, is left out,
    as is a second n copy's follower, whose gate is the p copy.
    """
    from wtr import nodes
    cells = nodes.subcircuits(text)
    found = {}

    def visit(name, prefix, outside):
        cell = cells[name]
        names = dict(zip(cell.ports, outside))
        for line in cell.devices:
            words = line.split()
            drain, gate = (names.get(w, f"{prefix}.{w}") for w in words[1:3])
            kind = "pmos" if "pmos" in words[5] else "nmos"
            if drain[:-1] == gate[:-1] and {drain[-1], gate[-1]} == {"p", "n"}:
                continue
            if drain.endswith("n2") and gate == drain[:-2] + "p":
                continue
            found.setdefault(gate, set()).add(kind)
        for instance, connected, child in cell.instances:
            visit(child, f"{prefix}.{instance}", [names.get(n, f"{prefix}.{n}") for n in connected])

    visit(top, path, cells[top].ports)
    return found


def test_each_decode_copy_drives_one_kind_of_gate_and_takes_strikes_one_way():
    from wtr import nodes, strikedeck
    text = strikedeck.netlist()
    gates = gate_kinds(text)
    struck = {t.path: t.polarities for t in nodes.walk(text)}
    for decode in DECODES:
        assert gates[f"xdiv.{decode}p"] == {"pmos"}, decode
        assert gates[f"xdiv.{decode}n"] == {"nmos"}, decode
        assert struck[f"xdiv.{decode}p"] == ("rise",), decode
        assert struck[f"xdiv.{decode}n"] == ("fall",), decode
    # the second n copies, for the next-state gates' twin NMOS, follow the same rule
    for decode in SECOND_COPIES:
        assert gates[f"xdiv.{decode}n2"] == {"nmos"}, decode
        assert struck[f"xdiv.{decode}n2"] == ("fall",), decode
    # the pins reach only the first stage of each decode
    for pin in ("n0", "n1", "n2", "n3"):
        assert pin not in struck


def test_a_decode_copy_that_drives_both_kinds_is_caught():
    from wtr import strikedeck
    text = strikedeck.netlist().replace("Xg1 q1p q1n q0p q0n b1p b1n b0p b0n tcp tcn n1p n1n",
                                        "Xg1 q1p q1n q0p q0n b1p b1n b0p b0n tcp tcn n1p n1p")
    assert gate_kinds(text)["xdiv.n1p"] == {"pmos", "nmos"}
