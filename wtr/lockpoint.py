"""Lock point on the oscillator deck"""

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from wtr import decks, spice

F_OUT = 4.0e9
BANDS = 16
CONTROL_TRIES = 6
CONTROL_TOLERANCE = 2e6

# At ff -40 C the oscillator deck's 4 ps step collapsed on every band and control that the loop
# and strike benches ran in the clean-clone run of commit 619a3e3, each then rerun at 2.5 ps, so
# ff starts there.
FIRST_STEP = {"ff": 2.5e-12}


def deck_steps(corner):
    """The oscillator deck's steps at this corner, from its first, for each run to try in turn."""
    first = FIRST_STEP.get(corner.process, decks.MAX_STEPS[0])
    return tuple(step for step in decks.MAX_STEPS if step <= first * (1 + 1e-9))


def say(text):
    print(f"# {text}", flush=True)


def nearest_band(frequency, f_out=F_OUT, bands=BANDS):
    """Band whose frequency(code) is nearest to f_out: a binary search, then its neighbours."""
    low, high = 0, bands - 1
    while low < high:
        code = (low + high) // 2
        if frequency(code) > f_out:  # code 0 is fastest
            low = code + 1
        else:
            high = code
    return min((c for c in (low - 1, low, low + 1) if 0 <= c < bands), key=lambda c: abs(frequency(c) - f_out))


def secant_control(frequency, start, limits, f_out=F_OUT, mapper=map):
    """Control for f_out from frequency(k, v) of the k-th try, by secant steps from the two start points.

    The start points are run through mapper, a pool's map where they may run side by side.
    """
    v = list(start)
    f = list(mapper(frequency, range(len(v)), v))
    for k in range(len(v), CONTROL_TRIES):
        if v[-1] == v[-2]:
            raise spice.SimulationError(f"no control within {limits[0]:.4f} .. {limits[1]:.4f} V "
                                        f"gives {f_out / 1e9:.4f} GHz")
        slope = (f[-1] - f[-2]) / (v[-1] - v[-2])
        if not slope > 0:
            raise spice.SimulationError("frequency does not rise with the control voltage")
        x = float(np.clip(v[-1] + (f_out - f[-1]) / slope, *limits))
        v.append(x)
        f.append(frequency(k, x))
        say(f"control {x:.4f} V: {f[-1] / 1e9:.4f} GHz")
        if abs(f[-1] - f_out) < CONTROL_TOLERANCE:
            break
    return v[-1], f[-1]


def find_band(corner, folder, f_out=F_OUT):
    """Band and its frequency at mid window on the oscillator deck, nearest to f_out."""
    mid = 0.5 * corner.vdd
    seen = {}

    def frequency(code):
        if code not in seen:
            seen[code] = decks.osc_frequency(corner, folder / f"band{code:02d}", code, code, mid, mid,
                                             steps=deck_steps(corner))
            say(f"band {code:2d} at mid window: {seen[code] / 1e9:.3f} GHz")
        return seen[code]

    best = nearest_band(frequency, f_out)
    return best, frequency(best)


def find_control(corner, folder, band, f_out=F_OUT, workers=1):
    """Control voltage (both controls equal) for f_out on the oscillator deck, and its frequency."""
    def frequency(k, v):
        return decks.osc_frequency(corner, folder / f"ctl{k}", band, band, v, v, steps=deck_steps(corner))

    start = (0.45 * corner.vdd, 0.55 * corner.vdd)
    limits = (0.2 * corner.vdd, 0.8 * corner.vdd)
    with ThreadPoolExecutor(min(workers, len(start))) as pool:
        return secant_control(frequency, start, limits, f_out, mapper=pool.map if workers > 1 else map)
