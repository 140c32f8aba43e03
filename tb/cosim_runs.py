"""Co-simulation runs for the model bench"""

import json
import os
from pathlib import Path

import cocotb

from tb.harness import NDIV, STATUS, Bench, load, status_fields

LOCK_LIMIT_S = 20e-6


def setting(name):
    return os.environ[f"WTR_{name}"]


def write_result(result):
    Path(setting("RESULT")).write_text(json.dumps(result, indent=1) + "\n")


async def lock_from_reset(dut, temp_c=None):
    bench = await Bench.start(dut, load(setting("PARAMS")), temp_c)
    await bench.configure(n=int(setting("N")))
    locked = await bench.wait_lock(LOCK_LIMIT_S)
    return bench, (bench.now_s() - bench.release_s) if locked else None


@cocotb.test()
async def cold_lock(dut):
    bench, lock_s = await lock_from_reset(dut)
    write_result({"lock_s": lock_s, "band_a": bench.pins["band_a"], "band_b": bench.pins["band_b"],
                  "ndiv": (await bench.read(NDIV))[0]})


@cocotb.test()
async def ramp(dut):
    temp_from, temp_to = float(setting("TEMP_FROM")), float(setting("TEMP_TO"))
    duration = float(setting("DURATION"))
    bench, lock_s = await lock_from_reset(dut, temp_from)
    if lock_s is None:
        write_result({"lock_s": None})
        return
    await bench.wait_state("LOCKED", 1e-6)

    # ramp the die temperature and count what the loop and the logic saw
    start = bench.now_s()
    model_slips = bench.macro.slips
    before = status_fields((await bench.read(STATUS))[0])
    codes = [(bench.pins["band_a"], bench.pins["band_b"])]
    bench.ramp = (start, duration, temp_from, temp_to)
    await bench.wait(duration)
    after = status_fields((await bench.read(STATUS))[0])

    events = [text for when, text in bench.events if when >= start]
    for text in events:
        if text.startswith("band_"):
            a, b = codes[-1]
            code = int(text.split()[-1])
            codes.append((code, b) if text.startswith("band_a") else (a, code))
    lost = events.count("lock lost")
    model = bench.macro.slips - model_slips
    logic = (after["slips"] - before["slips"]) % 16
    write_result({
        "lock_s": lock_s, "slips": model + logic + lost, "model_slips": model, "logic_slips": logic,
        "lost": lost, "steps": sum(text.startswith("band_a") for text in events),
        "codes": codes, "locked_at_end": after["lock"], "temp_c_at_end": bench.macro.temp_c,
        "violations": bench.violations})
