"""Cold lock and temperature ramp of the logic around the macro model"""

import json
from pathlib import Path

from tb import harness


def _run(test, params_path, n, folder, settings):
    folder = Path(folder).resolve()
    result = folder / "result.json"
    if result.exists():
        result.unlink()
    params_path = Path(params_path).resolve()
    harness.load(params_path)
    runner = harness.build(folder, shadow=False)
    environment = {"WTR_PARAMS": str(params_path), "WTR_N": str(int(n)), "WTR_RESULT": str(result)}
    environment.update({f"WTR_{key}": str(value) for key, value in settings.items()})
    count, failures = harness.run(runner, folder, "tb.cosim_runs", testcase=test,
                                  environment=environment, log_file=folder / "sim.log")
    if count != 1 or failures or not result.exists():
        raise RuntimeError(f"the {test} co-simulation failed; see {folder / 'sim.log'}")
    return json.loads(result.read_text())


def cold_lock(params_path, n, folder):
    """Seconds from rst_n release (enable set, NDIV = n) until lock asserts."""
    result = _run("cold_lock", params_path, n, folder, {})
    if result["lock_s"] is None:
        raise RuntimeError(f"no lock within 20 us at N = {n} with {params_path}")
    return result["lock_s"]


def ramp(params_path, n, temp_from, temp_to, duration_s, folder):
    """Lock at temp_from, then ramp the die linearly to temp_to over duration_s.

    "slips" adds the model's slips, the logic's slip count and every loss of lock during the ramp;
    "steps" counts band_a steps and "lost" the losses of lock.
    """
    result = _run("ramp", params_path, n, folder,
                  {"TEMP_FROM": float(temp_from), "TEMP_TO": float(temp_to), "DURATION": float(duration_s)})
    if result["lock_s"] is None:
        raise RuntimeError(f"no lock within 20 us at N = {n} and {temp_from} C with {params_path}")
    return result
