"""Reset test of the logic bench, on the product RTL and on a copy with one register left unreset"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic as bench  # noqa: E402

UNRESET_SLIPS = ROOT / "tests" / "faults" / "reset_unreset_slips.patch"


def needs_icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")


def test_product_rtl_reads_no_unknowns(tmp_path):
    needs_icarus()
    print("reset test on rtl/")
    assert bench.reset_test(tmp_path / "reset") == 0


def test_unreset_register_reads_unknowns(tmp_path):
    needs_icarus()
    print("copying rtl/ and leaving the slip count without reset")
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "--forward"], input=UNRESET_SLIPS.read_text(), text=True, cwd=tmp_path,
                   check=True, capture_output=True)
    assert "slips <= slips_next" in (tmp_path / "rtl" / "wtr_regs.sv").read_text()
    print("reset test on the copy")

    # four slip bits, counted on prdata's pins and again in the STATUS read
    assert bench.reset_test(tmp_path / "reset", rtl=tmp_path / "rtl") == 8


def test_broken_copy_fails(tmp_path):
    """A copy that does not build is an error, never a count of zero."""
    needs_icarus()
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    (tmp_path / "rtl" / "wtr_ctrl.sv").write_text("module wtr_ctrl;\n")
    print("reset test on a copy whose top has no ports")
    with pytest.raises(subprocess.CalledProcessError):
        bench.reset_test(tmp_path / "reset", rtl=tmp_path / "rtl")
