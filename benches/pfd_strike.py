"""PFD and bias strikes at one corner, from a model parameter file of that corner"""

import importlib.util
import sys
import time as clock
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import params as parameters, strike  # noqa: E402
from wtr import pfdstrike, spice, staticphase  # noqa: E402
from wtr.icptab import ICPTAB  # noqa: E402

# The model bench's script shares its name with the model package, so it is loaded from its path
_SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(model_bench)

WORKERS = model_bench.WORKERS


def say(text):
    print(f"# {text}", flush=True)


def main(argv):
    if len(argv) != 2:
        print("usage: pfd_strike.py PARAMS.json (the model bench's parameter file of the corner)", file=sys.stderr)
        return 2
    begun = clock.time()
    corner = spice.Corner.from_environment()
    params = parameters.load(argv[1])
    if params["corner"] != corner.name:
        print(f"pfd_strike: the parameter file is of {params['corner']}, not {corner.name}", file=sys.stderr)
        return 2
    folder = spice.workdir("pfd_strike")

    # Lock offset and pump code as the model bench's detector run took them
    osc = params["osc"]
    mids = osc["f_mid_hz"][osc["temps_c"].index(corner.temp)]
    code = ICPTAB[model_bench.lock_bands(mids)[max(model_bench.N_RANGE)]]
    offset = params["pfd"]["lock_offset_s"]

    # Packed runs side by side
    cells = staticphase.netlist()
    runs = pfdstrike.plan(cells, model_bench.PFD_STRIKE_RUNS, model_bench.BIAS_STRIKE_RUNS)
    say(f"corner {corner.name}: {sum(len(run) for run in runs)} strikes in {len(runs)} runs at "
        f"{offset * 1e12:.2f} ps, icp code {code}, {WORKERS} workers")
    steps = spice.Steps(pfdstrike.STEPS)
    try:
        with ThreadPoolExecutor(WORKERS) as pool:
            found = list(pool.map(lambda item: pfdstrike.run(corner, folder / f"strike_{item[0]}", cells, code,
                                                             offset, item[1], steps), enumerate(runs)))
    except (spice.SimulationError, ValueError) as error:
        print(f"pfd_strike: {error}", file=sys.stderr)
        return 1
    struck = [hit for run in found for hit in run]
    model_bench.report_struck(struck)
    say(f"struck runs: {spice.simulator_cpu():.0f} s of simulator CPU, {clock.time() - begun:.0f} s")

    # Added charges into output phase at every N
    with ProcessPoolExecutor(WORKERS) as pool:
        jobs = {}
        for group in ("pfd", "bias"):
            pairs = [(hit["charge_a"], hit["charge_b"]) for hit in model_bench.converted(struck, group)]
            for n in model_bench.N_RANGE:
                jobs[(group, n)] = pool.submit(strike.charge_strikes, params, pairs, n)
        cases = {key: job.result() for key, job in jobs.items()}
    for group in ("pfd", "bias"):
        model_bench.strike_figure(group, model_bench.converted(struck, group),
                                  {n: cases[(group, n)] for n in model_bench.N_RANGE})
    say(f"whole bench: {clock.time() - begun:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
