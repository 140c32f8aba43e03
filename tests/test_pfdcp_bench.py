"""Static phase bench: where each search starts its operating point."""

import pytest

from wtr import spice

bench = spice.load_bench("pfdcp")
PS = 1e-12


def test_an_end_starts_without_the_nodes_that_its_point_sets():
    nodes = {"vctrl_a": 0.35, "vctrl_b": 0.35, "c1node_a": 0.35, "c1node_b": 0.35,
             "xpump_a.x": 0.34, "xpump_a.ngate": 0.26}
    assert bench.end_start(nodes) == {"xpump_a.x": 0.34, "xpump_a.ngate": 0.26}


@pytest.mark.parametrize("nodes", [{"xpump_a.x": 0.34}, {"vctrl_a": 0.35, "c1node_a": 0.35}])
def test_an_operating_point_without_controls_or_pump_nodes_fails(nodes):
    with pytest.raises(ValueError):
        bench.end_start(nodes)


def test_the_first_run_takes_the_given_nodes_and_later_runs_its_own(monkeypatch):
    given = {"xpump_a.x": 0.30}
    seen = []

    def run_offset(corner, code, point, seed, offset, nodesets=None):
        seen.append(nodesets)
        charge = 0.05e-15 / PS * (offset - 40 * PS)
        return {"offset": offset, "charge": charge, "charge_a": charge / 2, "charge_b": charge / 2,
                "r1": 4.7e3, "step": 6e-12, "seconds": 1.0, "swing": 0.0, "pulses": 1, "drift": 0.0,
                "nodes": {"xpump_a.x": 0.31 + len(seen)}}
    monkeypatch.setattr(bench, "run_offset", run_offset)
    corner = spice.Corner.named("tt_0v70_25C")
    result = bench.search(corner, 4, "vhi", 3, 30 * PS, nodes=given)
    assert result["spe"] == pytest.approx(40 * PS, abs=1e-3 * PS)
    assert seen[0] is given and len(seen) >= 2
    assert all(nodes == {"xpump_a.x": 1.31} for nodes in seen[1:])
