"""Logic bench: reset test in Icarus, then the cases around the macro model"""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tb import harness  # noqa: E402
from wtr import spice  # noqa: E402


def reset_test(folder, rtl=harness.RTL):
    """Unknown output bits and register bits read over APB of wtr_ctrl after rst_n is released."""
    folder.mkdir(parents=True, exist_ok=True)
    harness.icarus_table(folder / "include")
    image = folder / "reset_test.vvp"
    sources = [Path(rtl) / name for name in harness.SOURCES] + [ROOT / "tb" / "wtr_reset_test.sv"]
    subprocess.run(["iverilog", "-g2012", "-Wno-sensitivity-entire-vector", "-o", str(image),
                    "-I", str(folder / "include"), *map(str, sources)], check=True)
    output = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
    print(output, end="", flush=True)
    found = re.findall(r"^reset_unknowns = (\d+)$", output, re.M)
    if len(found) != 1:
        raise RuntimeError("the reset test printed no count of unknown outputs")
    return int(found[0])


def main(cases):
    folder = Path(os.environ.get("SIGNOFF_DIR", "/tmp/wtr_logic")) / "logic"
    started = time.time()
    start_cpu = spice.simulator_cpu()

    print("reset test (Icarus)", flush=True)
    unknowns = reset_test(folder / "reset")

    print("building the bench top (Icarus)", flush=True)
    runner = harness.build(folder / "cases")
    print("running the cases around the macro model (typical parameters)", flush=True)
    count, failures = harness.run(runner, folder / "cases", "tb.logic_cases", testcase=cases or None)
    written = len(re.findall(r"^@(case\(|cocotb\.test\()", (ROOT / "tb" / "logic_cases.py").read_text(), re.M))
    if not cases and count != written:
        raise RuntimeError(f"{count} of the {written} cases ran")

    print(f"logic bench took {time.time() - started:.1f} s")
    print(f"reset_unknowns = {unknowns}")
    print(f"failures = {failures}")
    print(f"cases = {count}")
    spice.print_cpu(start_cpu)


if __name__ == "__main__":
    main(sys.argv[1:])
