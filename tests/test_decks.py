"""Parsing of SPICE numbers and of the filter's values, which the loop bench's charge figure uses."""

import pytest

from wtr import decks, spice


@pytest.mark.parametrize("text, value", [
    ("4.7k", 4700.0), ("30p", 30e-12), ("1meg", 1e6), ("1m", 1e-3), ("0.85p", 0.85e-12),
    ("2.5e-12", 2.5e-12), ("100", 100.0), ("-3u", -3e-6), ("1F", 1e-15)])
def test_number_scales(text, value):
    assert spice.number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "k", "4.7x", "1.2.3p", "nan", "p30", None])
def test_number_rejects_garbled(text):
    with pytest.raises(spice.SimulationError):
        spice.number(text)


def test_filter_values_read_from_the_subcircuit():
    netlist = "* other\n.subckt pump a b\n.ends\n.SUBCKT filter out c1node vdd vss r1=4.7k c1=30p c2=1p\nR1 out c1node 1\n.ends"
    assert decks.filter_values(netlist) == pytest.approx([4700.0, 30e-12, 1e-12])


def test_filter_values_of_the_project_file():
    r1, c1, c2 = decks.filter_values(spice.cells(["filter"]))
    assert c1 / c2 == pytest.approx(30, rel=0.05)
    assert 1e3 < r1 < 1e5


@pytest.mark.parametrize("netlist", [
    ".subckt pump out vdd vss\n.ends",
    ".subckt filter out c1node vdd vss r1=4.7k c1=30p\n.ends",
    ".subckt filter out c1node vdd vss r1=4.7k c1=30p c2=abc\n.ends"])
def test_filter_values_missing_or_garbled(netlist):
    with pytest.raises(spice.SimulationError):
        decks.filter_values(netlist)


def test_simulator_cpu_counts_finished_child_processes():
    import subprocess
    from wtr import spice as simulator
    before = simulator.simulator_cpu()
    subprocess.run(["python3", "-c", "sum(range(3000000))"], check=True)
    after = simulator.simulator_cpu()
    assert before >= 0 and after > before


def test_load_bench_gives_the_script_as_a_module():
    from wtr import spice
    bench = spice.load_bench("divider")
    assert bench.__name__ == "divider_bench"
    assert bench.HOLD == 2
    with pytest.raises(FileNotFoundError):
        spice.load_bench("nokit_bench")


def test_print_cpu_gives_minutes(capsys, monkeypatch):
    monkeypatch.setattr(spice, "simulator_cpu", lambda: 150.0)
    spice.print_cpu(30.0)
    assert capsys.readouterr().out.strip() == "cpu_min = 2.00"

