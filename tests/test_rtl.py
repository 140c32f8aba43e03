"""Synthesis of the control logic"""

import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from wtr.icptab import ICPTAB, ICPTAB_UPPER

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["wtr_pkg.sv", "wtr_voter.sv", "wtr_tmr.sv", "wtr_reset_sync.sv", "wtr_div_count.sv",
           "wtr_lock.sv", "wtr_drift.sv", "wtr_regs.sv", "wtr_icp.sv", "wtr_sequencer.sv", "wtr_ctrl.sv"]
MACRO_PINS = ["n", "band_a", "band_b", "icp", "bias_en", "vco_en", "pre", "pfd_en", "div_rst",
              "bypass", "vwin_clk"]
READ_SLANG = "read_slang --keep-hierarchy " + " ".join(f"rtl/{name}" for name in SOURCES) + \
    " -I rtl --top wtr_ctrl"


def yosys(script, folder):
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not installed")
    log = folder / "yosys.log"
    result = subprocess.run(["yosys", "-q", "-l", str(log), "-p", script], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr + result.stdout
    return log.read_text()


@pytest.fixture(scope="module")
def synthesised(tmp_path_factory):
    """The elaborated flip-flops before any optimisation, and the netlist after synthesis."""
    folder = tmp_path_factory.mktemp("synth")
    elaborated, netlist = folder / "elaborated.json", folder / "netlist.json"
    print("elaborating wtr_ctrl (Yosys, read_slang)")
    yosys(f"{READ_SLANG}; hierarchy -top wtr_ctrl; proc; flatten; write_json {elaborated}", folder)
    print("synthesising wtr_ctrl (Yosys, synth -flatten)")
    log = yosys(f"{READ_SLANG}; synth -flatten -top wtr_ctrl; check -assert; write_json {netlist}", folder)
    return json.loads(elaborated.read_text()), json.loads(netlist.read_text()), log


def flip_flops(module):
    return [cell for cell in module["cells"].values() if "dff" in cell["type"].lower()]


def synchronisers(module):
    """The reset synchronisers, one for each copy, which no voter follows."""
    return [cell for name, cell in module["cells"].items()
            if "dff" in cell["type"].lower() and re.search(r"reset_sync\[[0-2]\]\.synchroniser\.", name)]


def test_three_reset_synchronisers(synthesised):
    elaborated, _, _ = synthesised
    found = synchronisers(elaborated["modules"]["wtr_ctrl"])
    stages = [int(cell["parameters"]["WIDTH"], 2) for cell in found]
    print(f"{len(found)} reset synchronisers of {stages} stages")
    assert len(found) == 3
    assert stages == [2, 2, 2]


def test_no_latch(synthesised):
    _, netlist, log = synthesised
    cells = [cell["type"] for module in netlist["modules"].values() for cell in module["cells"].values()]
    assert not [kind for kind in cells if "latch" in kind.lower()]
    assert "Latch inferred" not in log


def test_every_register_is_three_copies_after_synthesis(synthesised):
    elaborated, netlist, _ = synthesised
    resets = synchronisers(elaborated["modules"]["wtr_ctrl"])
    before = [cell for cell in flip_flops(elaborated["modules"]["wtr_ctrl"]) if cell not in resets]
    copies = [name for name, cell in elaborated["modules"]["wtr_ctrl"]["cells"].items()
              if "dff" in cell["type"].lower() and re.search(r"copy_[abc]$", name)]
    assert before and len(copies) == len(before), "a flip-flop outside the triplicated registers"
    bits = sum(int(cell["parameters"]["WIDTH"], 2) for cell in before + resets)
    after = flip_flops(netlist["modules"]["wtr_ctrl"])

    # A bit whose three copies all became constants (a table bit that is always 0) has no
    # register left to upset; a merge leaves some copies on nets, which this still catches.
    constant = 0
    for cell in netlist["modules"]["wtr_ctrl"]["cells"].values():
        if cell["type"].startswith("wtr_voter"):
            a, b, c = (cell["connections"][port] for port in "abc")
            constant += sum(1 for bit in zip(a, b, c) if all(isinstance(x, str) for x in bit))
    print(f"{len(before)} register copies of {bits} bits in all, {len(after)} flip-flops after "
          f"synthesis, {constant} voted bits constant in all three copies")
    assert len(after) == bits - 3 * constant


def test_a_voter_for_every_register(synthesised):
    elaborated, netlist, _ = synthesised
    module = elaborated["modules"]["wtr_ctrl"]
    registers = (len(flip_flops(module)) - len(synchronisers(module))) // 3
    voters = [cell for cell in netlist["modules"]["wtr_ctrl"]["cells"].values()
              if cell["type"].startswith("wtr_voter")]
    print(f"{registers} triplicated registers, {len(voters)} voters after synthesis")
    assert len(voters) == registers


def test_voter_last_before_every_macro_pin(synthesised):
    _, netlist, _ = synthesised
    top = netlist["modules"]["wtr_ctrl"]
    voted = set()
    for cell in top["cells"].values():
        if cell["type"].startswith("wtr_voter"):
            voted.update(cell["connections"]["y"])
    for pin in MACRO_PINS:
        bits = top["ports"][pin]["bits"]
        assert set(bits) <= voted, f"{pin} is not driven by a voter"


@pytest.mark.parametrize("addresses, column", [((0x10, 0x14), ICPTAB), ((0x1C, 0x20), ICPTAB_UPPER)])
def test_pump_table_reads_back(tmp_path, addresses, column):
    """Each column as Yosys reads rtl/wtr_icptab.svh equals the parsed table, in code order over APB."""
    words = []
    for address in addresses:
        log = yosys(f"{READ_SLANG.replace('--keep-hierarchy ', '')}; hierarchy -top wtr_ctrl; proc; flatten; "
                    f"eval -set psel 1 -set paddr {address} -show prdata", tmp_path)
        found = re.search(r"Eval result: \\prdata = (?:32'([01]{32})|(\d+))\.", log)
        assert found, f"no read-back of address {address:#x}"
        words.append(int(found[1], 2) if found[1] else int(found[2]))
    table = [(words[0] | words[1] << 32) >> 4 * code & 0xF for code in range(16)]
    assert table == column
