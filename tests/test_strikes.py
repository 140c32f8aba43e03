"""Strike sources: the charge, peak and sign of the spice source, and the nodes' polarities"""

import re
import subprocess

import numpy as np
import pytest

from model.strike import current
from wtr import strikes


def test_amplitude_is_charge_over_the_time_constants():
    assert strikes.amplitude() == pytest.approx(10e-15 / 112e-12)


def test_the_double_exponential_carries_its_charge_and_peaks_at_42_ua():
    t = np.linspace(0, 4e-9, 40001)
    i = current(t)
    assert np.trapezoid(i, t) == pytest.approx(10e-15, rel=1e-3)
    assert i.max() == pytest.approx(41.8e-6, rel=0.01)
    assert t[np.argmax(i)] == pytest.approx(69.9e-12, abs=0.5e-12)


def test_source_puts_the_slow_constant_last():
    line = strikes.source("s1", "xdiv.q3p", 1e-9, "fall")
    words = line.replace("(", " ").replace(")", " ").split()
    assert words[:4] == ["Is1", "xdiv.q3p", "0", "EXP"]
    assert float(words[6]) == pytest.approx(1e-9) and float(words[8]) == pytest.approx(1e-9)
    assert float(words[7]) == pytest.approx(38e-12) and float(words[9]) == pytest.approx(150e-12)


def test_rise_and_fall_swap_the_terminals():
    assert strikes.source("a", "n1", 0, "fall").split()[1:3] == ["n1", "0"]
    assert strikes.source("a", "n1", 0, "rise").split()[1:3] == ["0", "n1"]


@pytest.mark.parametrize("args", [
    ("a", "n1", 0, "up"),
    ("a", "n1", -1e-12, "fall"),
    ("a", "n 1", 0, "fall"),
])
def test_bad_sources_fail(args):
    with pytest.raises(ValueError):
        strikes.source(*args)


def test_bad_time_constants_fail():
    with pytest.raises(ValueError):
        strikes.amplitude(tau_a=38e-12, tau_b=150e-12)


def test_ngspice_source_gives_10_fc_and_its_peak(tmp_path):
    deck = "\n".join(["* strike source", strikes.source("s", "n", 100e-12, "rise"), "R1 n 0 1",
                      ".tran 1p 3n 0 1p", ".control", "run",
                      "meas tran q integ v(n) from=0 to=3n", "meas tran pk max v(n)",
                      "meas tran tpk when v(n)=20u rise=1", ".endc", ".end", ""])
    (tmp_path / "strike.sp").write_text(deck)
    log = subprocess.run(["ngspice", "-b", "strike.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=60).stdout
    found = dict(re.findall(r"(?m)^(q|pk|tpk)\s*=\s*(\S+)", log))
    assert float(found["q"]) == pytest.approx(10e-15, rel=0.01)
    assert float(found["pk"]) == pytest.approx(41.8e-6, rel=0.01)
    assert 100e-12 < float(found["tpk"]) < 170e-12


def test_polarities_follow_the_device_types():
    text = "\n".join([
        ".subckt inv a y vdd vss",
        "Np y a vdd vdd pmos_lvt nfin=2 l=21n",
        "Nn y a mid vss nmos_lvt nfin=2 l=21n",
        "Nn2 mid a vss vss nmos_lvt nfin=2 l=21n",
        ".ends"])
    found = strikes.polarities(text)
    assert found == {"y": {"rise", "fall"}, "mid": {"fall"}}


def test_polarities_of_no_device_fail():
    with pytest.raises(ValueError):
        strikes.polarities(".subckt empty a b\nR1 a b 1k\n.ends\n")
