"""Reset test of the logic bench, on the product RTL and on a copy with one register left unreset"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic as bench  # noqa: E402

# The slip count reaches no macro pin: only an APB read of STATUS can show it unknown.
UNRESET_SLIPS = """\
--- a/rtl/wtr_regs.sv
+++ b/rtl/wtr_regs.sv
@@ -78,7 +78,7 @@
     wtr_tmr #(.WIDTH(8), .RESET({FIRST_TRIAL, FIRST_TRIAL})) hold_reg (
         .clk(clk_ref), .rst_n, .d(hold_next), .q({hold_b, hold_a}));
     wtr_tmr #(.WIDTH(1)) lol_reg (.clk(clk_ref), .rst_n, .d(lol_next), .q(lol));
-    wtr_tmr #(.WIDTH(4)) slips_reg (.clk(clk_ref), .rst_n, .d(slips_next), .q(slips));
+    always_ff @(posedge clk_ref) slips <= slips_next;
 
     assign enable = control[0];
     assign mode = control[2:1];
"""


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
    subprocess.run(["patch", "-p1", "--forward"], input=UNRESET_SLIPS, text=True, cwd=tmp_path,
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
