"""The PFD, pump-node and bias strike bench: its runs, the charges it converts and its figures"""

import inspect

import pytest

from wtr import pfdstrike, spice, staticphase as sp

strikes_bench = spice.load_bench("pfd_strike")


def made_up_hits(charges):
    """One hit a (group, node, charge on pump a, charge on pump b)."""
    return [{"group": group, "node": node, "polarity": "fall", "instant_s": -0.1e-9, "time_s": 1e-8 * k,
             "after_c": 0.0, "charge_a": qa, "charge_b": qb, "net_a": qa, "net_b": qb, "last_a": 0.0, "last_b": 0.0}
            for k, (group, node, qa, qb) in enumerate(charges)]


HITS = made_up_hits([("pfd", "xpfd.rp", 40e-15, 40e-15), ("pfd", "xpfd.rn", -90e-15, -90e-15),
                     ("pump", "xpump_a.pg0", 18e-15, 0.0), ("pump", "xpump_a.ngate", 2e-15, 0.1e-15),
                     ("bias", "pbias_a", 0.9e-15, 0.1e-15)])


def test_strike_runs_cover_every_planned_strike_with_the_run_arguments(tmp_path, monkeypatch):
    print("strike runs of the PFD, pump-node and bias strikes on the project's netlist")
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    corner = spice.Corner.named("tt_0v70_25C")
    cells = sp.netlist()
    runs = strikes_bench.strike_runs(cells)
    calls = []
    signature = inspect.signature(pfdstrike.run)

    def recorded(*args):
        bound = signature.bind(*args)
        calls.append(bound.arguments)
        return [{"run": len(calls)}]

    monkeypatch.setattr(pfdstrike, "run", recorded)
    hits = strikes_bench.run_strikes(corner, tmp_path, cells, 4, 5e-12, runs, workers=1)
    assert hits == [{"run": k + 1} for k in range(len(runs))]
    listed = [strike for call in calls for strike in call["packed"].strikes]
    assert listed == [strike for run in runs for strike in run.strikes]
    assert {strike.group for strike in listed} == {"pfd", "pump", "bias"}
    for call in calls:
        assert call["code"] == 4 and call["offset"] == 5e-12
        assert call["folder"].parent == tmp_path


def test_conversions_take_each_groups_largest_charges_at_every_n():
    print("charges converted at every N")
    pairs = strikes_bench.conversions(HITS)
    assert set(pairs) == {(group, n) for group in ("pfd", "pump", "bias") for n in strikes_bench.N_RANGE}
    assert pairs[("pfd", 12)] == [(40e-15, 40e-15), (-90e-15, -90e-15)]
    assert pairs[("bias", 16)] == [(0.9e-15, 0.1e-15)]


def test_a_group_with_no_strike_fails():
    print("a group without strikes")
    with pytest.raises(ValueError):
        strikes_bench.conversions([hit for hit in HITS if hit["group"] != "bias"])


@pytest.mark.parametrize("order", [(1.0, 3.0), (3.0, 1.0)])
def test_figures_print_each_groups_worst_excursion_in_both_orders(capsys, order):
    print("figures from made-up excursions")
    pairs = strikes_bench.conversions(HITS)
    cases = {}
    for (group, n), listed in pairs.items():
        scale = {"pfd": 100e-12, "pump": 10e-12, "bias": 1e-12}[group]
        sizes = order if len(listed) == 2 else (2.0,)
        cases[(group, n)] = [{"n": n, "excursion_s": scale * size * (1.5 if n == 13 else 1.0)} for size in sizes]
    capsys.readouterr()
    strikes_bench.report_struck(HITS)
    strikes_bench.print_figures(HITS, cases)
    lines = [line for line in capsys.readouterr().out.splitlines() if not line.startswith("#")]
    assert lines == ["pfd_strike_ps = 450.00", "pump_node_strike_ps = 45.00", "bias_strike_ps = 3.00"]


def test_figures_need_a_case_for_every_converted_strike():
    print("a missing case")
    pairs = strikes_bench.conversions(HITS)
    cases = {key: [{"n": key[1], "excursion_s": 1e-12}] * len(listed) for key, listed in pairs.items()}
    cases[("pfd", 10)] = cases[("pfd", 10)][:1]
    with pytest.raises(ValueError):
        strikes_bench.print_figures(HITS, cases)
    del cases[("pfd", 10)]
    with pytest.raises(KeyError):
        strikes_bench.print_figures(HITS, cases)


def test_strike_runs_take_only_the_groups_named():
    print("strike runs of the PFD group alone, and of the pump and bias groups")
    cells = sp.netlist()
    pfd = strikes_bench.strike_runs(cells, ("pfd",))
    rest = strikes_bench.strike_runs(cells, ("pump", "bias"))
    assert {strike.group for run in pfd for strike in run.strikes} == {"pfd"}
    assert {strike.group for run in rest for strike in run.strikes} == {"pump", "bias"}
    assert len(pfd) + len(rest) == len(strikes_bench.strike_runs(cells))
    with pytest.raises(ValueError):
        strikes_bench.strike_runs(cells, ("pumps",))
    with pytest.raises(ValueError):
        strikes_bench.strike_runs(cells, ())


@pytest.mark.parametrize("order", [(1.0, 3.0), (3.0, 1.0)])
def test_pump_and_bias_figures_alone_in_both_orders(capsys, order):
    print("pump-node and bias figures without the PFD group")
    hits = [hit for hit in HITS if hit["group"] != "pfd"] + made_up_hits([("pump", "xpump_a.pg3", -25e-15, 1e-15)])
    pairs = strikes_bench.conversions(hits, ("pump", "bias"))
    assert set(pairs) == {(group, n) for group in ("pump", "bias") for n in strikes_bench.N_RANGE}
    cases = {}
    for (group, n), listed in pairs.items():
        sizes = list(order) + [0.5] * (len(listed) - 2) if len(listed) > 1 else [2.0]
        cases[(group, n)] = [{"n": n, "excursion_s": size * 1e-11 * (2 if n == 16 else 1)} for size in sizes]
    capsys.readouterr()
    strikes_bench.print_figures(hits, cases, ("pump", "bias"))
    lines = [line for line in capsys.readouterr().out.splitlines() if not line.startswith("#")]
    assert lines == ["pump_node_strike_ps = 60.00", "bias_strike_ps = 40.00"]
    with pytest.raises(ValueError):
        strikes_bench.conversions([hit for hit in hits if hit["group"] != "bias"], ("pump", "bias"))
