"""wtr.spice: the benches' CPU priority behind the loop bench"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_give_way_lowers_the_priority_of_the_bench_and_its_children():
    code = ("import os, subprocess, sys; sys.path.insert(0, '.'); from wtr import spice; before = os.nice(0); "
            "after = spice.give_way(); "
            "child = int(subprocess.run(['sh', '-c', 'nice'], capture_output=True, text=True).stdout); "
            "print(before, after, child)")
    out = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True,
                         cwd=str(ROOT)).stdout.split()
    before, after, child = map(int, out)
    assert after == min(19, before + 10)
    assert child == after


def test_the_loop_bench_alone_keeps_its_priority():
    benches = {path.stem: path.read_text() for path in (ROOT / "benches").glob("*.py")}
    config = (ROOT / "signoff" / "wettwinring.toml").read_text()
    run = {line.split("benches/")[1].split(".py")[0] for line in config.splitlines()
           if line.startswith("command = \"python3 benches/")}
    assert "loop" in run and len(run) > 5
    for name in run:
        gives_way = "spice.give_way()" in benches[name]
        assert gives_way == (name not in ("loop", "logic")), name
